* baize-clock ring bench: range, band overlap and gain over every band
.include "../spice/delay_cell.sp"
.include "../spice/band_bank.sp"
.include "../spice/bias.sp"
.include "../spice/ring.sp"
.include "../spice/outbuf.sp"
.include "../spice/div2.sp"
.param vc=0.225 band=0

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
* gives the floating slice plates a DC path, without which the OP does not converge.
.ic v(xring.mid1_p)=0.2 v(xring.mid1_n)=0.6
.options method=trap maxstep=1p rshunt=1e9
.save v(ring_p) v(ring_n)

.control
let vlow = 0.10
let vhigh = 0.35
let vcentre = 0.225
let step_v = 0.01
let f_low = vector(8)
let f_high = vector(8)
let f_centre = vector(8)
let kv_low = vector(8)
let kv_high = vector(8)
let f_now = 0
let f_step = 0
let t_stop = 6e-9

* Each band runs from its slow end to its fast end, so every run is shorter than
* the one before and the last period bounds the next run's length.
foreach b 0 1 2 3 4 5 6 7
  foreach point 5 4 3 2 1
    let vnow = vlow
    if $point = 2
      let vnow = vlow + step_v
    end
    if $point = 3
      let vnow = vcentre
    end
    if $point = 4
      let vnow = vhigh - step_v
    end
    if $point = 5
      let vnow = vhigh
    end
    alterparam vc = $&vnow
    alterparam band = $b
    reset

    * about 0.5 ns for the ring to start, then three periods averaged
    tran 0.5p $&t_stop
    meas tran t_first when v(ring_p)=v(ring_n) td=0.5n rise=1
    meas tran t_last when v(ring_p)=v(ring_n) td=0.5n rise=4
    let f_run = 3e-9/(t_last - t_first)
    set f_text = $&f_run

    * Each run's vectors are dropped, and its frequency is carried back in f_text.
    setplot const
    destroy all
    let f_now = $f_text
    let t_stop = 0.5e-9 + 4.6e-9/f_now

    if $point = 5
      let f_high[$b] = f_now
      let t_stop_next = 0.5e-9 + 6e-9/f_now
    end
    if $point = 4
      let kv_high[$b] = (f_now - f_high[$b])/step_v
    end
    if $point = 3
      let f_centre[$b] = f_now
    end
    if $point = 2
      let f_step = f_now
    end
    if $point = 1
      let f_low[$b] = f_now
      let kv_low[$b] = (f_low[$b] - f_step)/step_v
    end
  end
  let t_stop = t_stop_next
end

* per-band figures
set low = _low_ghz
set high = _high_ghz
set centre = _centre_ghz
set up = _up_pct
set down = _down_pct
set kvlow = _low_ghz_per_v
set kvhigh = _high_ghz_per_v
foreach b 0 1 2 3 4 5 6 7
  let value = f_low[$b]
  echo "f_b$b$low = $&value"
  let value = f_high[$b]
  echo "f_b$b$high = $&value"
  let value = f_centre[$b]
  echo "f_b$b$centre = $&value"
  let value = 100*(f_low[$b] - f_centre[$b])/f_centre[$b]
  echo "tune_b$b$up = $&value"
  let value = 100*(f_centre[$b] - f_high[$b])/f_centre[$b]
  echo "tune_b$b$down = $&value"
  let value = kv_low[$b]
  echo "kv_b$b$kvlow = $&value"
  let value = kv_high[$b]
  echo "kv_b$b$kvhigh = $&value"
end

* range, band steps and overlap
let fmin = vecmin(f_high)
let fmax = vecmax(f_low)
let overlap_min = 1000
let step_min = 1000
let step_max = 0
foreach b 0 1 2 3 4 5 6
  let k = $b + 1
  let span_fast = f_low[$b] - f_high[$b]
  let span_slow = f_low[$&k] - f_high[$&k]
  let narrow = span_fast
  if span_slow < span_fast
    let narrow = span_slow
  end
  let share = 100*(f_low[$&k] - f_high[$b])/narrow
  if share < overlap_min
    let overlap_min = share
  end
  let ratio = f_centre[$b]/f_centre[$&k]
  if ratio < step_min
    let step_min = ratio
  end
  if ratio > step_max
    let step_max = ratio
  end
end
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlap_min"
echo "band_step_min = $&step_min"
echo "band_step_max = $&step_max"
echo "vctrl_low_v = $&vlow"
echo "vctrl_high_v = $&vhigh"
quit
.endc
.end
