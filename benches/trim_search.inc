* nearest trim code: code 8, the code that the capacitor law predicts, and its neighbours
* Each code tried leaves ac_code<N>.txt with the positive and negative responses.
set wr_singlescale
set wr_vecnames

* the loops must have found their operating point before any figure is taken
let vreg_check = v(xdut.vreg)
if vreg_check < 0.8 or vreg_check > 1.3
  echo "trim search: vreg is $&vreg_check V after the operating point, outside 0.8 to 1.3 V"
  quit 1
end
let dvdd_now = @vt3[dc]
set dvdd_level = "$&dvdd_now"
set code = 8
set guess = 8
set best_code = 8
set best_error = 1e9
foreach step 0 -1 0 1
  if $step = 0
    let next = $guess
  else
    let next = $guess + $step
  end
  let skip = (next lt 0) + (next gt 15) + (next eq 8)*($guess ne 8 or $step ne 0)
  if skip = 0
    set code = "$&next"
    let level3 = floor(next/8)*$dvdd_level
    let level2 = (floor(next/4) - 2*floor(next/8))*$dvdd_level
    let level1 = (floor(next/2) - 2*floor(next/4))*$dvdd_level
    let level0 = (next - 2*floor(next/2))*$dvdd_level
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0

    alter @vaqp[acphase] = -90
    alter @vaqn[acphase] = 90
    ac lin 241 0 60meg
    let yi_pos = v(out_ip)-v(out_in)
    let yq_pos = v(out_qp)-v(out_qn)
    let dbp = 10*log10(mag(yi_pos)^2 + mag(yq_pos)^2)
    meas ac peak max dbp
    let edge = dbp - peak + 3.0103
    meas ac f_low when edge=0 rise=1
    meas ac f_high when edge=0 fall=last
    let f_centre = (f_low + f_high)/2
    let miss = abs(f_centre - 20e6)
    if miss < $best_error
      set best_error = "$&miss"
      set best_code = $code
    end
    if $code = 8
      if $guess = 8
        let predicted = floor((1.013333*f_centre/20e6 - 0.8)*37.5 + 0.5)
        let predicted = predicted*(predicted ge 0)*(predicted le 15) + 15*(predicted gt 15)
        set guess = "$&predicted"
      end
    end
    set posplot = $curplot

    alter @vaqp[acphase] = 90
    alter @vaqn[acphase] = -90
    ac lin 241 0 60meg
    let yi_neg = v(out_ip)-v(out_in)
    let yq_neg = v(out_qp)-v(out_qn)
    let yi_pos = {$posplot}.yi_pos
    let yq_pos = {$posplot}.yq_pos
    wrdata ac_code{$code}.txt yi_pos yq_pos yi_neg yq_neg
  end
end

* leave the pins on the nearest code, the stimulus positive
let next = $best_code
let level3 = floor(next/8)*$dvdd_level
let level2 = (floor(next/4) - 2*floor(next/8))*$dvdd_level
let level1 = (floor(next/2) - 2*floor(next/4))*$dvdd_level
let level0 = (next - 2*floor(next/2))*$dvdd_level
alter vt3 dc = $&level3
alter vt2 dc = $&level2
alter vt1 dc = $&level1
alter vt0 dc = $&level0
alter @vaqp[acphase] = -90
alter @vaqn[acphase] = 90
echo "trim_code = $best_code"
