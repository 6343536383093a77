lasdemod slicer block testbench
.include spice/lasdemod_bias.spice
.include spice/lasdemod_slicer.spice
.include spice/lasdemod_buf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options reltol=1e-4 method=gear
.param cm=0.25 code=8 mode=0 period=40u toggle=0 chip=100n
.param start=0.02 overdrive=0.02 lower=-0.01 upper=0.01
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
* Mode 0 is a slow triangle for the trip points. Mode 1 holds env start past the upper trip,
* steps it overdrive past the lower trip at 3 us and overdrive past the upper trip at 4 us,
* so each delay starts from the same point. With toggle set, env swings between the two
* every chip from 5 us on, which gives ten edges a microsecond at the default chip.
Vref refsrc 0 {cm}
Vtoggle envsrc envbase pulse(0 {toggle*(lower-upper-2*overdrive)} 5u 1n 1n {chip-1n} {2*chip})
Venv envbase 0 pwl(0 {(1-mode)*(cm+0.05)+mode*(cm+upper+start)} {2u+mode*1u} {(1-mode)*(cm+0.05)+mode*(cm+upper+start)}
+ {(1-mode)*(2u+period/2)+mode*(3u+1n)} {(1-mode)*(cm-0.05)+mode*(cm+lower-overdrive)}
+ {(1-mode)*(2u+period)+mode*4u} {(1-mode)*(cm+0.05)+mode*(cm+lower-overdrive)}
+ {(1-mode)*(2u+period)+mode*4u+1n} {(1-mode)*(cm+0.05)+mode*(cm+upper+overdrive)})
Rref refsrc ref 100k
Renv envsrc env 100k
Cenv env 0 20f
Cref ref 0 20f

* trim pins at logic levels
Vt3 trim3 0 {b3*vdd}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}

Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdds 0 lasdemod_slicer

* zero current into cmp, for its admittance in the AC analysis
Iprobe 0 xslicer.cmp dc 0 ac 1
Xbuf decision out vddb 0 lasdemod_buf
Xload load out vdd 0 sg13g2_inv_1

.control
save env ref decision out vdd vdds xslicer.tail xslicer.a xslicer.b xslicer.cmp i(vdds) i(vddb)


* trip points at the common-mode level cm, then at both ends of the input window
* The tail headroom is the least voltage across the tail source or across either half of the pair.
foreach k 1 2 3
  if $k = 2
    alterparam cm = -0.25
    reset
  end
  if $k = 3
    alterparam cm = 0.6
    reset
  end
  tran 5n 42u
  let half = 0.5*v(vdd)
  let diff = v(env) - v(ref)
  meas tran down find diff when v(decision)=half fall=1
  meas tran up find diff when v(decision)=half rise=1
  let offset = 500*(down + up)
  let hyst = 500*(up - down)
  let room = vecmin(v(vdds) - v(xslicer.tail))
  let pair_a = vecmin(v(xslicer.tail) - v(xslicer.a))
  let pair_b = vecmin(v(xslicer.tail) - v(xslicer.b))
  if pair_a < room
    let room = pair_a
  end
  if pair_b < room
    let room = pair_b
  end
  if $k = 1
    write slicer_sweep.raw v(env) v(ref) v(xslicer.cmp) v(decision) v(out)
    echo "offset_mv = $&offset"
    echo "half_hysteresis_mv = $&hyst"
    meas tran sweep_current avg i(vdds) from=2u to=42u
    meas tran low_current avg i(vdds) from=2u to=6u
    meas tran high_current avg i(vdds) from=18u to=22u
    let current = -1e9*sweep_current
    let current_low = -1e9*low_current
    let current_high = -1e9*high_current
    echo "slicer_na = $&current"
    echo "slicer_low_na = $&current_low"
    echo "slicer_high_na = $&current_high"
    let idle = 0.5*(current_low + current_high)
    set idle = "$&idle"
    let lower0 = down
    let upper0 = up
    set lower = "$&lower0"
    set upper = "$&upper0"
    let level = v(ref)
    let start = level[0]
    set main = "$&start"
  end
  if $k = 2
    echo "window_low_offset_mv = $&offset"
    echo "window_low_half_hysteresis_mv = $&hyst"
    echo "tail_headroom_low_v = $&room"
  end
  if $k = 3
    echo "window_high_offset_mv = $&offset"
    echo "window_high_half_hysteresis_mv = $&hyst"
    echo "tail_headroom_high_v = $&room"
  end
end

* clean switching at both ends of the trim range
* cmp must cross mid-supply exactly once each way over the triangle, with no creep or ring.
alterparam cm = $main
foreach code 0 15
  alterparam code = $code
  reset
  tran 5n 42u
  let half = 0.5*v(vdd)
  let diff = v(env) - v(ref)
  let count = 0
  foreach crossing 1 2 3 4 5
    let moment = -1
    meas tran moment when v(xslicer.cmp)=half cross=$crossing
    if moment > 0
      let count = count + 1
    end
  end
  echo "cmp_crossings_code{$code} = $&count"
  meas tran down find diff when v(decision)=half fall=1
  meas tran up find diff when v(decision)=half rise=1
  let offset = 500*(down + up)
  let hyst = 500*(up - down)
  echo "offset_code{$code}_mv = $&offset"
  echo "half_hysteresis_code{$code}_mv = $&hyst"
end
alterparam code = 8

* delays past each trip point, from 20 mV past the other one
* decision falls when env drops below the lower trip and rises when env passes the upper one.
alterparam mode = 1
alterparam lower = $lower
alterparam upper = $upper
foreach drive 5 20 70
  let drive_v = $drive * 1e-3
  alterparam overdrive = $&drive_v
  reset
  tran 0.5n 4.6u
  let half = 0.5*v(vdd)
  meas tran rising when v(decision)=half rise=1
  meas tran falling when v(decision)=half fall=1
  let delay_fall = (falling - 3u)*1e9
  let delay_rise = (rising - 4u)*1e9
  if $drive = 20
    echo "delay_rise_ns = $&delay_rise"
    echo "delay_fall_ns = $&delay_fall"
    let delay = max(delay_rise, delay_fall)
    echo "delay_ns = $&delay"
    let level = v(vdd)
    let lo = 0.1*level[0]
    let hi = 0.9*level[0]
    meas tran edge_rise trig v(decision) val=$&lo rise=1 targ v(decision) val=$&hi rise=1
    meas tran edge_fall trig v(decision) val=$&hi fall=1 targ v(decision) val=$&lo fall=1
    let edge = 1e9*max(edge_rise, edge_fall)
    echo "port_edge_ns = $&edge"
  else
    echo "delay_rise_{$drive}mv_ns = $&delay_rise"
    echo "delay_fall_{$drive}mv_ns = $&delay_fall"
  end
  if $drive = 5
    let slowest = max(delay_rise, delay_fall)
    set slowest = "$&slowest"
  end
  if $drive = 70
    let fastest = min(delay_rise, delay_fall)
    set fastest = "$&fastest"
  end
end
let spread = $slowest - $fastest
echo "delay_spread_ns = $&spread"

* supply current on constant data
alterparam overdrive = 0.02
alterparam toggle = 1
reset
tran 0.5n 6.2u
meas tran slicer_toggle avg i(vdds) from=5.2u to=6.2u
meas tran buffer_toggle avg i(vddb) from=5.2u to=6.2u
let slicer_toggle_na = -1e9*slicer_toggle
let buffer_toggle_na = -1e9*buffer_toggle
let port = slicer_toggle_na - $idle + buffer_toggle_na
echo "slicer_toggle_na = $&slicer_toggle_na"
echo "buffer_toggle_na = $&buffer_toggle_na"
echo "port_buffer_constant_na = $&port"

* capacitance on cmp from its admittance at 10 MHz, with cmp at each rail
alterparam toggle = 0
alterparam upper = 0
foreach side 0.04 -0.04
  alterparam start = $side
  reset
  op
  ac lin 1 10meg 10meg
  let capacitance = 1e15*imag(1/v(xslicer.cmp))/(2*pi*1e7)
  if $side > 0
    set cmp_high = "$&capacitance"
  else
    set cmp_low = "$&capacitance"
  end
end
let worst = max($cmp_high, $cmp_low)
echo "cmp_device_high_ff = $cmp_high"
echo "cmp_device_low_ff = $cmp_low"
echo "cmp_device_ff = $&worst"
.endc
.end
