lasdemod slicer block testbench
.include spice/lasdemod_bias.spice
.include spice/lasdemod_slicer.spice
.include spice/lasdemod_buf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options reltol=1e-4 method=gear
.param cm=0.25 code=8 mode=0 lower=-0.03 upper=0.03 period=80u toggle=0 chip=133.3n
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supply and bias
* The slicer and the buffer have their own supply sources so that their currents can be read.
* The 10 ohm feeds avoid timestep failures on their source branches during toggling.
Vdd vdd 0 {vdd}
Vdds slicersupply 0 {vdd}
Rdds slicersupply vdds 10
Vddb buffersupply 0 {vdd}
Rddb buffersupply vddb 10
Xbias vbp vbn vcp vdd 0 lasdemod_bias

* inputs through the follower's source impedance
* mode 0 is a slow triangle for the trip points. Mode 1 holds env at upper, steps it to lower,
* then back to upper, so each delay starts from the same 20 mV past the other trip point.
* With toggle set, env then swings between upper and lower every chip from 5 us on,
* which gives 7.5 million edges a second at the default chip.
Vref refsrc 0 {cm}
Vtoggle envsrc envbase pulse(0 {toggle*(lower-upper)} 5u 2n 2n {chip-2n} {2*chip})
Venv envbase 0 pwl(0 {(1-mode)*(cm+0.05)+mode*(cm+upper)} {2u+mode*1u} {(1-mode)*(cm+0.05)+mode*(cm+upper)}
+ {(1-mode)*(2u+period/2)+mode*(3u+1n)} {(1-mode)*(cm-0.05)+mode*(cm+lower)}
+ {(1-mode)*(2u+period)+mode*4u} {(1-mode)*(cm+0.05)+mode*(cm+lower)}
+ {(1-mode)*(2u+period)+mode*4u+1n} {(1-mode)*(cm+0.05)+mode*(cm+upper)})
Rref refsrc ref 100k
Renv envsrc env 100k
Cenv env 0 20f
Cref ref 0 20f

* trim pins at logic levels
Vt3 trim3 0 {b3*vdd}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}

Xslicer env ref trim3 trim2 trim1 trim0 cmp vbp vbn vdds 0 lasdemod_slicer
Xbuf cmp out vddb 0 lasdemod_buf
Xload load out vdd 0 sg13g2_inv_1

.control
save env ref cmp out vdd vdds xslicer.tail i(vdds) i(vddb) envsrc

* trip points at the common-mode level cm, then at both ends of the window
foreach k 1 2 3
  if $k = 2
    alterparam cm = -0.25
    reset
  end
  if $k = 3
    alterparam cm = 0.6
    reset
  end
  tran 5n 83u
  let half = 0.5*v(vdd)
  let diff = v(env) - v(ref)
  meas tran down find diff when v(cmp)=half rise=1
  meas tran up find diff when v(cmp)=half fall=1
  let offset = 500*(down + up)
  let hyst = 500*(up - down)
  let room = vecmin(v(vdds) - v(xslicer.tail))
  if $k = 1
    write slicer_sweep.raw v(env) v(ref) v(cmp) v(out)
    echo "offset_mv = $&offset"
    echo "half_hysteresis_mv = $&hyst"
    meas tran sweep_current avg i(vdds) from=2u to=82u
    meas tran low_current avg i(vdds) from=2u to=10u
    meas tran high_current avg i(vdds) from=38u to=46u
    let current = -1e9*sweep_current
    let current_low = -1e9*low_current
    let current_high = -1e9*high_current
    echo "slicer_na = $&current"
    echo "slicer_low_na = $&current_low"
    echo "slicer_high_na = $&current_high"
    let idle = 0.5*(current_low + current_high)
    set idle = "$&idle"
    let lower0 = down - 0.02
    let upper0 = up + 0.02
    set lower = "$&lower0"
    set upper = "$&upper0"
    let level = v(ref)
    let start = level[0]
    set main = "$&start"
  end
  if $k = 2
    echo "window_low_offset_mv = $&offset"
    echo "window_low_half_hysteresis_mv = $&hyst"
  end
  if $k = 3
    echo "window_high_offset_mv = $&offset"
    echo "window_high_half_hysteresis_mv = $&hyst"
    echo "tail_headroom_v = $&room"
  end
end

* delay at 20 mV overdrive past each trip point
alterparam cm = $main
alterparam mode = 1
alterparam lower = $lower
alterparam upper = $upper
reset
tran 0.2n 5u
let half = 0.5*v(vdd)
meas tran rising when v(cmp)=half rise=1
meas tran falling when v(cmp)=half fall=1
let delay_rise = (rising - 3u)*1e9
let delay_fall = (falling - 4u)*1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
let level = v(vdd)
let lo = 0.1*level[0]
let hi = 0.9*level[0]
meas tran edge_rise trig v(out) val=$&lo rise=1 targ v(out) val=$&hi rise=1
meas tran edge_fall trig v(out) val=$&hi fall=1 targ v(out) val=$&lo fall=1
let edge = 1e9*max(edge_rise, edge_fall)
echo "out_edge_ns = $&edge"

* supply current with cmp toggling
alterparam toggle = 1
reset
tran 0.2n 8.3u
meas tran slicer_toggle avg i(vdds) from=5.1u to=8.3u
meas tran buffer_toggle avg i(vddb) from=5.1u to=8.3u
meas tran buffer_quiet avg i(vddb) from=4.5u to=5u
let slicer_toggle_na = -1e9*slicer_toggle
let buffer_toggle_na = -1e9*buffer_toggle
let extra = slicer_toggle_na + buffer_toggle_na + 1e9*buffer_quiet - $idle
echo "slicer_toggle_na = $&slicer_toggle_na"
echo "buffer_toggle_na = $&buffer_toggle_na"
echo "toggle_extra_na = $&extra"
.endc
.end
