Comparator bench: trip points, decision time and kickback at both taps

.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES
* The reference pins have no decoupling here. With 10 pF of cap_cmim (55 mOhm
* in series inside the kit cell) on them, an ss_hot mismatch draw stopped with
* "timestep too small" at vrp. The ladder draws a steady 2.6 uA, which drops
* 0.26 mV across each 100 Ohm.
vsupply vdd 0 {vdd}
vpd pd 0 0
vrpsource vrpsource 0 0.8
rrp vrpsource vrp 100
vrnsource vrnsource 0 0.3
rrn vrnsource vrn 100
vcmsource vcmsource 0 0.55
rcm vcmsource vcm 100
xladder vrp vrn pd vthp vthn vdd 0 ladder

* SIGNALS
vsignalhi sourcehi 0 0.6125
rsignalhi sourcehi in1hi 1k
vsignallo sourcelo 0 0.4875
rsignallo sourcelo in1lo 1k

* CLOCK AND SELECTS
* Search timeline: the operating point with the clock at 0.4 VDD, 166 ns of
* reset with in1 selected, then the test strobe at 167 ns. A select opens
* 1 ns before its strobe.
.csparam supply = {vdd}
vclk clk 0 pwl(0 {0.4*vdd} 1n 0 167n 0 168n {vdd})
vsel2 sel2 0 pwl(0 0)
vsel2b sel2b 0 pwl(0 {vdd})
vsel1 sel1 0 pwl(0 {vdd} 166n {vdd} 167n 0)
vsel1b sel1b 0 pwl(0 0 166n 0 167n {vdd})
vtrack track 0 pwl(0 {vdd} 166n {vdd} 167n 0)
vtrackb trackb 0 pwl(0 0 166n 0 167n {vdd})

* COMPARATORS
* The low comparator takes its tap on inp, so outp = 1 means fired on both.
xselecthi in1hi vcm vthp sel1 sel1b sel2 sel2b track trackb sighi refhi vdd 0 cmp_select
xcomparehi sighi refhi clk outphi outnhi readyhi vdd 0 comparator
xselectlo in1lo vcm vthn sel1 sel1b sel2 sel2b track trackb siglo reflo vdd 0 cmp_select
xcomparelo reflo siglo clk outplo outnlo readylo vdd 0 comparator

* DECODE INPUTS AS LOAD
xfirehi firehi outphi readyhi vdd 0 sg13g2_and2_1
xfirelo firelo outplo readylo vdd 0 sg13g2_and2_1
xpair pair readyhi readylo vdd 0 sg13g2_and2_1

.control
save v(vdd) v(clk) v(outphi) v(readyhi) v(outplo) v(readylo) v(sighi) v(refhi) v(siglo) v(reflo) v(vthp) v(vthn) i(vsupply) i(vrpsource)

* TRIP POINTS
* Successive approximation on both taps at once, offsets bracketed to
* +-64 mV and halved 11 times (0.06 mV). A step counts a comparator as fired
* when outp and ready are both high at the decode timeout, 10 ns after the
* strobe, as the decode does.
* The steps start from the operating point and take up to 20 ns a time step,
* less than half the cost of the full timeline below. Against the full
* timeline they moved no trip of samples 1 to 5 at the four corners by more
* than 0.25 mV (design notes, "Comparator bench cost").
let tap_hi = 0.6125
let tap_lo = 0.4875
let below_hi = -0.064
let above_hi = 0.064
let below_lo = -0.064
let above_lo = 0.064
let timeout = 177.5e-9
let missed = 0
repeat 11
  let level = tap_hi + (below_hi + above_hi) / 2
  alter vsignalhi dc = $&level
  let level = tap_lo + (below_lo + above_lo) / 2
  alter vsignallo dc = $&level
  tran 1n 178n 0 20n
  let window = time ge timeout
  let samples = length(time) * mean(window)
  let fired_hi = vecmin((v(outphi) gt v(vdd) / 2) and (v(readyhi) gt v(vdd) / 2) or (not window))
  let fired_lo = vecmin((v(outplo) gt v(vdd) / 2) and (v(readylo) gt v(vdd) / 2) or (not window))
  set samples = $&samples
  set fired_hi = $&fired_hi
  set fired_lo = $&fired_lo
  destroy all
  if $samples < 1
    let missed = missed + 1
  end
  if $fired_hi > 0
    let above_hi = (below_hi + above_hi) / 2
  else
    let below_hi = (below_hi + above_hi) / 2
  end
  if $fired_lo > 0
    let below_lo = (below_lo + above_lo) / 2
  else
    let above_lo = (below_lo + above_lo) / 2
  end
end
let trip_hi = tap_hi + (below_hi + above_hi) / 2
let trip_lo = tap_lo + (below_lo + above_lo) / 2

* OFFSETS
* A trip point at the edge of the bracket lies outside it, so it is not
* printed. The row's statistic takes one value a sample, so offset_mv is the
* tap with the larger offset, sign kept, and each tap is printed beside it.
let offset_hi = 1000 * (trip_hi - tap_hi)
let offset_lo = 1000 * (trip_lo - tap_lo)
if missed > 0
  echo "no sample at the decode timeout in $&missed search steps"
else
  if abs(offset_hi) < 63.9 and abs(offset_lo) < 63.9
    echo "offset_hi_mv = $&offset_hi"
    echo "offset_lo_mv = $&offset_lo"
    let offset = offset_hi
    if abs(offset_lo) > abs(offset_hi)
      let offset = offset_lo
    end
    echo "offset_mv = $&offset"
  else
    echo "a trip point lies outside +-64 mV: hi $&offset_hi mV, lo $&offset_lo mV"
  end
end

* FULL TIMELINE
* The first strobe decides on in2 (VCM, 62.5 mV inside both taps), so the
* test strobe at 354 ns starts from not fired. A select opens 1 ns before its
* strobe and closes as the comparator resets, 167 ns ahead of the next strobe.
let timeout = 364.5e-9
alter @vclk[pwl] = [ 0 0 20n 0 21n $&supply 187n $&supply 188n 0 354n 0 355n $&supply ]
alter @vsel2[pwl] = [ 0 $&supply 19n $&supply 20n 0 ]
alter @vsel2b[pwl] = [ 0 0 19n 0 20n $&supply ]
alter @vsel1[pwl] = [ 0 0 187n 0 188n $&supply 353n $&supply 354n 0 ]
alter @vsel1b[pwl] = [ 0 $&supply 187n $&supply 188n 0 353n 0 354n $&supply ]
alter @vtrack[pwl] = [ 0 $&supply 19n $&supply 20n 0 187n 0 188n $&supply 353n $&supply 354n 0 ]
alter @vtrackb[pwl] = [ 0 0 19n 0 20n $&supply 187n $&supply 188n 0 353n 0 354n $&supply ]

* KICKBACK AT THE TRIP POINTS
* Held sig minus ref just before the strobe, against its worst excursion
* until the decode timeout. Also the static current of both comparators
* through the held decision (100 to 180 ns) and through reset (270 to 350 ns).
alter vsignalhi dc = $&trip_hi
alter vsignallo dc = $&trip_lo
tran 1n 365n
let before = (time ge 353.95e-9) and (time le 354.05e-9)
let strobed = (time ge 354e-9) and (time le timeout)
let held = (time ge 100e-9) and (time le 180e-9)
let resetting = (time ge 270e-9) and (time le 350e-9)
let found = mean(before) * mean(strobed) * mean(held) * mean(resetting) * length(time)
if found > 0
  let difference = v(sighi) - v(refhi)
  let start = mean(difference * before) / mean(before)
  let moved = difference * strobed + start * (not strobed)
  let kickback = 1000 * vecmax(abs(moved - start))
  let difference = v(siglo) - v(reflo)
  let start = mean(difference * before) / mean(before)
  let moved = difference * strobed + start * (not strobed)
  let other = 1000 * vecmax(abs(moved - start))
  if other > kickback
    let kickback = other
  end
  echo "kickback_mv = $&kickback"
  let current = -1e9 * mean(i(vsupply) * held) / mean(held) / 2
  echo "comparator_held_na = $&current"
  let current = -1e9 * mean(i(vsupply) * resetting) / mean(resetting) / 2
  echo "comparator_reset_na = $&current"
  let current = -1e6 * mean(i(vrpsource) * held) / mean(held)
  echo "ladder_ua = $&current"
else
  echo "kickback run has no sample in a window"
end
destroy all

* DECISION TIME AT 1 MV BEYOND THE TRIP POINTS
let level = trip_hi + 1e-3
alter vsignalhi dc = $&level
let level = trip_lo - 1e-3
alter vsignallo dc = $&level
tran 1n 365n
let half = v(vdd)[0] / 2
let strobe_s = -1
let ready_hi_s = -1
let ready_lo_s = -1
meas tran strobe_s when v(clk)=half rise=2
meas tran ready_hi_s when v(readyhi)=half rise=1 td=354e-9
meas tran ready_lo_s when v(readylo)=half rise=1 td=354e-9
let window = time ge timeout
let fired_hi = vecmin((v(outphi) gt v(vdd) / 2) and (v(readyhi) gt v(vdd) / 2) or (not window))
let fired_lo = vecmin((v(outplo) gt v(vdd) / 2) and (v(readylo) gt v(vdd) / 2) or (not window))
if strobe_s > 0
  if ready_hi_s > 0 and fired_hi > 0
    let decision = 1e9 * (ready_hi_s - strobe_s)
    echo "decision_hi_ns = $&decision"
  else
    echo "hi comparator not ready and fired 1 mV above its trip point"
  end
  if ready_lo_s > 0 and fired_lo > 0
    let decision = 1e9 * (ready_lo_s - strobe_s)
    echo "decision_lo_ns = $&decision"
  else
    echo "lo comparator not ready and fired 1 mV below its trip point"
  end
else
  echo "no strobe found"
end
.endc

.end
