* baize-clock tuning sweep: ring frequency against vctrl across the control window in every band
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

* start kick and DC paths, as in the ring bench
.ic v(xring.mid1_p)=0.2 v(xring.mid1_n)=0.6
.options method=trap rshunt=1e9 chgtol=1e-18
.save v(ring_p) v(ring_n)

.control
let vlow = 0.10
let vstep = 0.025
* 2.5 ns of settling in place of the ring bench's 5 ns keeps a corner inside
* the runner's 30 minutes (ss took 25). The off plates are then still
* recovering, so the window ends read up to 0.9% below the ring bench's.
let settle = 2.5e-9
let run_limit = 40e-9
let period_band = 40e-12
set point = _point
set volt = _v
set unit = _ghz

* vctrl grid
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let vnow = vlow + $k*vstep
  echo "vctrl$point$k$volt = $&vnow"
end

* one run per band and vctrl
* Each band starts at the fast end of the window and walks up in vctrl, so the
* period of the point before is a lower bound for the next and sets its step
* (60 points a cycle or more). A band's first point takes the step from the
* first point of the band before. Steps stay at 1 ps or less, as in the ring
* bench. Band 0 at vctrl = 0.325 V stopped with "Timestep too small" on vctrl
* at a largest step of 2.6 ps at tt and of 1.5 ps at ff.
foreach b 0 1 2 3 4 5 6 7
  let period_before = period_band
  foreach k 0 1 2 3 4 5 6 7 8 9 10
    let vnow = vlow + $k*vstep
    let max_step = 1e-12
    if period_before < 60e-12
      let max_step = period_before/60
    end
    let coarse = 1
    while coarse = 1
      alterparam vc = $&vnow
      alterparam band = $b
      reset

      * paused by a stop condition until three rises after settling, as in the ring bench
      let t_check = settle + 3*period_before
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
          let t_check = t_check + period_before
          delete all
          stop when time > $&t_check
          resume
        end
      end

      * settled period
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

    let value = 1e-9/period
    echo "f_b$b$point$k$unit = $&value"
    if $k = 0
      let period_band = period
    end
    let period_before = period
  end
end
quit
.endc
.end
