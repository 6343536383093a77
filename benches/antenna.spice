* antenna fixture
* 50 ohm source, series 33.2 nH and a shunt capacitance tuned to 2.4 GHz with the
* port, loaded Q of 10. The EMF is amp/10 times v(envelope) times the carrier, so the
* port sees about amp at resonance. cport is the port's own typical capacitance, that of the
* drawn level shifter (port bench of its analog configuration, extracted, about 73 fF); the
* schematic's estimated wire loads gave 45 fF.
.param fcarrier=2.4e9 cport=73f
.subckt antenna_fixture envelope rf vss
Bemf emf vss v = {amp/10} * v(envelope) * sin(2*pi*fcarrier*time)
Rsource emf coil 50
Lseries coil rf 33.2n
Cshunt rf vss {132.6f - cport}
.ends antenna_fixture
