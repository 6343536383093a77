shifter clamp diodes
.options reltol=1e-4 method=gear

* copies of XD1 and XD2 in lasdemod_shifter, swept on their clamp node
Vnode node 0 0
XD1 0 0 node 0 sg13_lv_pmos w=28u l=0.5u ng=4
Vnode2 node2 0 0
XD2 0 0 node2 0 sg13_lv_pmos w=12u l=0.5u ng=4

.control
dc vnode -0.9 0.3 0.005
let i1 = -i(vnode)
meas dc f1a find i1 at=0.1
meas dc f1b find i1 at=0.2
meas dc r1a find i1 at=-0.4
meas dc r1b find i1 at=-0.6
let d1_fwd_100mv_na = 1e9*f1a
let d1_fwd_200mv_na = 1e9*f1b
let d1_rev_400mv_na = -1e9*r1a
let d1_rev_600mv_na = -1e9*r1b
let d1_slope_mv = 100/ln(f1b/f1a)
echo "d1_fwd_100mv_na = $&d1_fwd_100mv_na"
echo "d1_fwd_200mv_na = $&d1_fwd_200mv_na"
echo "d1_slope_mv = $&d1_slope_mv"
echo "d1_rev_400mv_na = $&d1_rev_400mv_na"
echo "d1_rev_600mv_na = $&d1_rev_600mv_na"

dc vnode2 -0.9 0.3 0.005
let i2 = -i(vnode2)
meas dc f2a find i2 at=0.1
meas dc f2b find i2 at=0.2
meas dc r2a find i2 at=-0.4
meas dc r2b find i2 at=-0.6
let d2_fwd_100mv_na = 1e9*f2a
let d2_fwd_200mv_na = 1e9*f2b
let d2_rev_400mv_na = -1e9*r2a
let d2_rev_600mv_na = -1e9*r2b
let d2_slope_mv = 100/ln(f2b/f2a)
echo "d2_fwd_100mv_na = $&d2_fwd_100mv_na"
echo "d2_fwd_200mv_na = $&d2_fwd_200mv_na"
echo "d2_slope_mv = $&d2_slope_mv"
echo "d2_rev_400mv_na = $&d2_rev_400mv_na"
echo "d2_rev_600mv_na = $&d2_rev_600mv_na"
.endc
.end
