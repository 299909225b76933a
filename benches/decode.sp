* Decision latch: a comparator that resolves after the timeout

* TIMING
* The strobe phase starts at the clock edge at ts. The high comparator
* resolves as fired at tlate, after the 10 ns timeout, while the low one
* resolves at once as not fired. A decision taken after the timeout must
* reach neither the reference gates nor the controller.
.param tper = 166.6667n
.param t0 = 100n
.param ts = {t0 + 3*tper}
.param tlate = {ts + 25n}
.param tearly = {ts + 4n}

vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t0} 1n 1n {0.5*tper-1n} {tper})
vpd pd 0 pwl(0 {vdd} {t0-6n} {vdd} {t0-5n} 0)
vrst rst_n 0 {vdd}

* CONTROLLER STATE
* Strobe and amplification start 1 ns after the clock pin edge, that is
* 0.5 ns after the gated clock, as the controller's do.
vamp amp 0 pwl(0 0 {ts+1n} 0 {ts+1.1n} {vdd} {ts+tper+1n} {vdd} {ts+tper+1.1n} 0
+ {ts+2*tper+1n} 0 {ts+2*tper+1.1n} {vdd} {ts+3*tper+1n} {vdd} {ts+3*tper+1.1n} 0)
vcmp cmp 0 pwl(0 0 {ts+1n} 0 {ts+1.1n} {vdd} {ts+tper+1n} {vdd} {ts+tper+1.1n} 0
+ {ts+2*tper+1n} 0 {ts+2*tper+1.1n} {vdd} {ts+3*tper+1n} {vdd} {ts+3*tper+1.1n} 0)
vlow low 0 0

xphases clk pd rst_n low amp low amp amp cmp low low low low low low gclk ctrl_rst_n nbb tmo
+ s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob
+ s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb cclk
+ s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob
+ s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk vdd 0 phases

* COMPARATOR OUTPUTS
* First strobe: high fires late. Second strobe: high fires early.
vhout hi_outp 0 pwl(0 0 {tlate} 0 {tlate+0.1n} {vdd} {ts+tper+1n} {vdd} {ts+tper+1.1n} 0
+ {tearly+2*tper} 0 {tearly+2*tper+0.1n} {vdd} {ts+3*tper+1n} {vdd} {ts+3*tper+1.1n} 0)
vhrdy hi_ready 0 pwl(0 0 {tlate+0.2n} 0 {tlate+0.3n} {vdd} {ts+tper+1n} {vdd} {ts+tper+1.1n} 0
+ {tearly+2*tper+0.2n} 0 {tearly+2*tper+0.3n} {vdd} {ts+3*tper+1n} {vdd} {ts+3*tper+1.1n} 0)
vlout lo_outp 0 0
vlrdy lo_ready 0 pwl(0 0 {ts+3n} 0 {ts+3.1n} {vdd} {ts+tper+1n} {vdd} {ts+tper+1.1n} 0
+ {ts+2*tper+3n} 0 {ts+2*tper+3.1n} {vdd} {ts+3*tper+1n} {vdd} {ts+3*tper+1.1n} 0)

xdec amp cmp cclk nbb tmo hi_outp hi_ready lo_outp lo_ready hi lo
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd 0 decode

.include ip/phases.spice

.option method=gear
.csparam tstop = {ts + 4*tper}
.csparam tcheck_late = {ts + 100n}
.csparam tcheck_early = {ts + 2*tper + 100n}
.csparam ts = {ts}

.control
tran 0.1n $&tstop 0 0.5n uic
meas tran hi_late find v(hi) at=$&tcheck_late
meas tran vrp_late find v(b_p) at=$&tcheck_late
meas tran vrn_late find v(b_n) at=$&tcheck_late
meas tran hi_early find v(hi) at=$&tcheck_early
meas tran vrp_early find v(b_p) at=$&tcheck_early
meas tran t_strobe when v(cclk)=0.6 rise=1 td=$&ts
meas tran t_done when v(xdec.done)=0.6 rise=1 td=$&ts
let late_fired = (hi_late gt 0.6) + (vrp_late gt 0.6) + (vrn_late lt 0.6)
let early_fired = (hi_early gt 0.6) * (vrp_early gt 0.6)
let timeout_ns = 1e9*(t_done - t_strobe)
echo "late_fired = $&late_fired"
echo "early_fired = $&early_fired"
echo "timeout_ns = $&timeout_ns"
.endc
.end
