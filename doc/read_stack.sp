Read stack current and its sensitivity to one threshold, for the hand sizing note
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b read_stack.sp

.lib cornerMOSlv.lib mos_tt
.temp 27

.param w=0.5u l=0.2u shift=0
VBL RBL 0 1.08
VRWL RWL 0 1.08
VQ Q 0 {1.08 + shift}
XRA RBL RWL STACK 0 sg13_lv_nmos w={w} l={l}
XRD STACK Q 0 0 sg13_lv_nmos w={w} l={l}

.control
* RECORD SIZE, 0.50 BY 0.20 UM
op
let current = -i(vbl) * 1e6
set base = $&current
alterparam shift=10m
reset
op
let raised = -i(vbl) * 1e6
let gain = (raised / $base - 1) * 100
echo "record_stack_ua = $base"
echo "record_percent_per_10mv = $&gain"

* MINIMUM SIZE, 0.15 BY 0.13 UM
alterparam w=0.15u
alterparam l=0.13u
alterparam shift=0
reset
op
let current = -i(vbl) * 1e6
set base = $&current
alterparam shift=10m
reset
op
let raised = -i(vbl) * 1e6
let gain = (raised / $base - 1) * 100
echo "minimum_stack_ua = $base"
echo "minimum_percent_per_10mv = $&gain"
.endc
.end
