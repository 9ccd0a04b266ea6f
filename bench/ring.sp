* baize-clock ring bench: range and band overlap at both ends of the control window
.include "../spice/delay_cell.sp"
.include "../spice/band_bank.sp"
.include "../spice/bias.sp"
.include "../spice/ring.sp"
.include "../spice/outbuf.sp"
.include "../spice/div2.sp"
.param vc=0.10 band=0

* supplies and controls
vsupply vdd 0 {vdd}
vcontrol control 0 {vc}
rcontrol control vctrl {1k*rscale}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrun run 0 {vdd}

* ring, bias and its real load
xbias vctrl vbp vbn vdd 0 bias
xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring
xoutbuf ring_p ring_n run clock vdd 0 outbuf
xdiv2 clock 0 half vdd 0 div2
xnext 0 vdd clock next BUFx4_ASAP7_75t_R
cwire clock 0 {5f*cscale}

* The OP is metastable, so one inner node is kicked to start the ring. rshunt
* gives every node a DC path, without which the OP fails at ff.
.ic v(xring.mid1_p)=0.2 v(xring.mid1_n)=0.6
.options method=trap rshunt=1e9 chgtol=1e-18
.save v(ring_p) v(ring_n)

.control
let vlow = 0.10
let vhigh = 0.35
let settle = 5e-9
* The slowest end (0.74 GHz, band 7 at ss) has its three crossings by about 9 ns,
* so a ring without them by 20 ns has stopped, and the run ends there.
let run_limit = 20e-9
let start_limit = 9e-9
let f_low = vector(8)
let f_high = vector(8)
let period_fast = 40e-12
set low = _low_ghz
set high = _high_ghz

* start check, band 7 at the fast end
* Band 7 switches in every slice. One short run checks that the ring starts there
* before the sweep, which reaches band 7 only after fifteen runs, so a slice that
* stops the ring in band 7 fails the bench after one short run. Three cycles after
* settling fit in the window for periods up to 1.33 ns, about three times the
* longest found there (0.456 ns at ss, ring bench of c415fd2, schematic). The step
* stays at 1 ps: with 2 ps the clean ring failed there at ff with "Timestep too
* small" on xring.mid1_p. Its vectors are dropped, and the sweep runs as without it.
alterparam vc = $&vlow
alterparam band = 7
reset
tran 1p $&start_limit 0 1p
let start_first = -1
let start_last = -1
meas tran start_first when v(ring_p)=v(ring_n) td=$&settle rise=1
meas tran start_last when v(ring_p)=v(ring_n) td=$&settle rise=3
if (start_first < 0) or (start_last <= start_first)
  echo "no ring period at band 7, vctrl = $&vlow V: under three cycles after settling in the start check"
  quit
end
setplot const
destroy all

* one run per band and window end
* The fast end of each band runs first. Its period is a lower bound for the slow
* end's and for the next band's fast end, so it sets their step (60 points a cycle
* or more) and the interval at which a run is paused to count its cycles.
foreach b 0 1 2 3 4 5 6 7
  foreach side 0 1
    let vnow = vlow
    if $side = 1
      let vnow = vhigh
    end
    let max_step = 1e-12
    if period_fast < 60e-12
      let max_step = period_fast/60
    end
    let coarse = 1
    while coarse = 1
      alterparam vc = $&vnow
      alterparam band = $b
      reset

      * A run is paused by a stop condition until it holds three rising crossings
      * after the settling time, and never ends at a computed stop time. Such a stop
      * time, rounded to six digits by $&, once fell on a timepoint at ff, and the
      * sliver of a last step failed with "Timestep too small" on vrun.
      let t_check = settle + 4*period_fast
      let t_reached = -1
      let rises = 0
      delete all
      stop when time > $&t_check
      tran 1p $&run_limit 0 $&max_step
      while rises < 3
        let t_before = t_reached
        let t_reached = time[length(time)-1]
        if (t_reached <= t_before) or (t_reached >= run_limit)
          break
        end
        let difference = v(ring_p) - v(ring_n)
        let points = length(difference)
        let above = difference gt 0
        let later = time gt settle
        let rising = ((above[1,points-1] - above[0,points-2]) gt 0)*later[0,points-2]
        let rises = mean(rising)*length(rising)
        if rises < 3
          let t_check = t_check + period_fast
          delete all
          stop when time > $&t_check
          resume
        end
      end

      * settled period
      * The kick holds the ring nodes near the rails at the OP, so the off slice
      * plates start away from their running level and recover through their
      * keepers with a time constant of about 2 ns. At ss, band 4's fast end reads
      * 4% low in the first cycles and 0.36% low after 5 ns, against a 12 ns run.
      * A failed measure keeps -1, and the bench then stops before any figure.
      let t_first = -1
      let t_last = -1
      meas tran t_first when v(ring_p)=v(ring_n) td=$&settle rise=1
      meas tran t_last when v(ring_p)=v(ring_n) td=$&settle rise=3
      if (t_first < 0) or (t_last <= t_first)
        echo "no ring period at band $b, vctrl = $&vnow V: under three cycles after settling"
        quit
      end
      let period_run = (t_last - t_first)/2
      set period_text = $&period_run

      * Each run's vectors are dropped, and its period is carried back in period_text.
      setplot const
      destroy all
      let period = $period_text

      * under 50 steps a cycle: run again with a finer step
      let coarse = 0
      if period < 50*max_step
        let coarse = 1
        let max_step = period/60
      end
    end

    if $side = 0
      let f_low[$b] = 1e-9/period
      let period_fast = period
    else
      let f_high[$b] = 1e-9/period
    end
  end
end

* per-band figures
foreach b 0 1 2 3 4 5 6 7
  let value = f_low[$b]
  echo "f_b$b$low = $&value"
  let value = f_high[$b]
  echo "f_b$b$high = $&value"
end

* range
let fmin = vecmin(f_high)
if vecmin(f_low) < fmin
  let fmin = vecmin(f_low)
end
let fmax = vecmax(f_low)
if vecmax(f_high) > fmax
  let fmax = vecmax(f_high)
end

* band overlap and steps
let overlap_min = 1000
let step_min = 1000
let step_max = 0
let spanless = 0
foreach b 0 1 2 3 4 5 6
  let k = $b + 1
  let span_band = f_low[$b] - f_high[$b]
  let span_next = f_low[$&k] - f_high[$&k]
  let narrow = span_band
  if span_next < span_band
    let narrow = span_next
  end
  if narrow > 0
    let share = 100*(f_low[$&k] - f_high[$b])/narrow
    if share < overlap_min
      let overlap_min = share
    end
  else
    let spanless = 1
  end
  let ratio_low = f_low[$b]/f_low[$&k]
  let ratio_high = f_high[$b]/f_high[$&k]
  foreach ratio $&ratio_low $&ratio_high
    if $ratio < step_min
      let step_min = $ratio
    end
    if $ratio > step_max
      let step_max = $ratio
    end
  end
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
if spanless = 0
  echo "overlap_pct = $&overlap_min"
else
  echo "no overlap figure: a band does not tune"
end
echo "band_step_min = $&step_min"
echo "band_step_max = $&step_max"
echo "vctrl_low_v = $&vlow"
echo "vctrl_high_v = $&vhigh"
quit
.endc
.end
