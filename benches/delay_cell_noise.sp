* hemistep delay cell noise and edges
.include ../cells/hs_delay_cell.spice

VDD vdd 0 {vdd}
VDIR dir 0 {vdd}
VDIRB dirb 0 0

* stage under test, its input held by an ideal source at the switching point
* The ideal source is noiseless, so the output noise is the stage's own and its load's.
VBIAS bias 0 dc 0.6 ac 1
XCELL bias out dir dirb vdd 0 hs_delay_cell
XNEXT out next dir dirb vdd 0 hs_delay_cell
XLAST next far dir dirb vdd 0 hs_delay_cell

* chain of six stages from a kit buffer, for the edge slope and tau
VSTEP step 0 PULSE(0 {vdd} 1n 50p 50p 4n 10n)
XBUF n0 step vdd 0 sg13g2_buf_1
XC1 n0 n1 dir dirb vdd 0 hs_delay_cell
XC2 n1 n2 dir dirb vdd 0 hs_delay_cell
XC3 n2 n3 dir dirb vdd 0 hs_delay_cell
XC4 n3 n4 dir dirb vdd 0 hs_delay_cell
XC5 n4 n5 dir dirb vdd 0 hs_delay_cell
XC6 n5 n6 dir dirb vdd 0 hs_delay_cell

* wiring of a line node, as extracted from the drawn line
COUT out 0 2.04f
CNEXT next 0 2.04f
CFAR far 0 2.04f
C1 n1 0 2.04f
C2 n2 0 2.04f
C3 n3 0 2.04f
C4 n4 0 2.04f
C5 n5 0 2.04f
C6 n6 0 2.04f

.control
set num_threads=1
tran 2p 9n
* Vectors live in the plot of their analysis, so the levels are kept as variables.
let vsup = v(vdd)[0]
let level = 0.4 * vsup
set low = $&level
let level = 0.6 * vsup
set high = $&level
let level = 0.5 * vsup
set half = $&level
let level = 0.2 * vsup
set swing = $&level

* edges of the middle stages, n3 falls and n4 rises on the step
meas tran fall_start when v(n3)=$high fall=1
meas tran fall_end when v(n3)=$low fall=1
meas tran rise_start when v(n4)=$low rise=1
meas tran rise_end when v(n4)=$high rise=1
meas tran first when v(n1)=$half fall=1
meas tran fifth when v(n5)=$half fall=1
let slope_fall = $swing / (fall_end - fall_start) * 1e-9
let slope_rise = $swing / (rise_end - rise_start) * 1e-9
let tau = (fifth - first) / 4
echo "slope_fall_v_per_ns = $&slope_fall"
echo "slope_rise_v_per_ns = $&slope_rise"
echo "tau_s = $&tau"

* switching point and output noise
dc vbias 0 1.4 0.5m
meas dc vm find v(bias) when v(out)=v(bias)
echo "vm_v = $&vm"
alter vbias dc = $&vm
noise v(out) vbias dec 20 1k 100g
setplot noise2
let vnoise = onoise_total * 1e3
echo "noise_mv = $&vnoise"

.endc
