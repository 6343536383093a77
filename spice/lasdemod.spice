* lasdemod top level
.subckt lasdemod rf range trim3 trim2 trim1 trim0 out vdd vss
Xbias vbp vbn vcp vdd vss lasdemod_bias
Xshifter rf env rg range vbp vcp vdd vss lasdemod_shifter
Xref env ref range vdd vss lasdemod_ref
Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd vss lasdemod_slicer
Xbuf decision out vdd vss lasdemod_buf
.ends lasdemod
