Klostrip headroom of the baseline: static current ramp into shp

.include ../circuits/channel.spice
.include setup.inc
.include fixture.inc

.param fs = {range_hi*0.75 + (1-range_hi)*0.8}
.csparam fs = {fs}
.csparam tsettle = {tsettle}

* Hold the switch in track
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 50

* Ramp -40 to +100 uA into shp over 100 us once the chain has settled
iramp    0 shp pwl(0 0 {tsettle-5u} 0 {tsettle-4u} -40u {tsettle} -40u {tsettle+100u} 100u)

.tran 20n {tsettle+100u} {tsettle} 20n uic
.control
save v(shp) v(xdut.xhold.follow)
run
linearize v(shp) v(xdut.xhold.follow)
let shp_curve = v(shp)
let follow_curve = v(xdut.xhold.follow)
let points = length(shp_curve)
let per_index = 140u/(points - 1)

* Take the nominal baseline and the step of one sixth of full scale from the slope there
let zero = floor(40u/per_index + 0.5)
let near = floor(5u/per_index + 0.5)
let nominal = shp_curve[zero]
let slope = (shp_curve[zero + near] - shp_curve[zero - near])/(2*near*per_index)
let stride = floor(fs/6/slope/per_index + 0.5)
let bound = 0.3
echo "ramp_nominal_v = $&nominal"
echo "stride of $&stride points, $&slope V/A"

* Fit six steps from every baseline on both curves
let steps = vector(6) + 1
let centred = steps - 3.5
let count = floor((points - 1 - 6*stride)/10)
let base_at = vector(count)
let shp_dev = vector(count)
let follow_dev = vector(count)
let amp_shp = vector(6)
let amp_follow = vector(6)
let i = 0
while i < count
  let j = i*10
  let k = 0
  while k < 6
    let at = j + (k + 1)*stride
    let amp_shp[k] = shp_curve[at] - shp_curve[j]
    let amp_follow[k] = follow_curve[at] - follow_curve[j]
    let k = k + 1
  end
  let fit = mean(centred*(amp_shp - mean(amp_shp)))*6/17.5
  let shp_dev[i] = vecmax(abs(amp_shp - mean(amp_shp) - fit*centred))/fs*100
  let fit = mean(centred*(amp_follow - mean(amp_follow)))*6/17.5
  let follow_dev[i] = vecmax(abs(amp_follow - mean(amp_follow) - fit*centred))/fs*100
  let base_at[i] = shp_curve[j]
  let i = i + 1
end

* Widen the window from the nominal baseline while both curves stay within the bound
let start = floor(zero/10 + 0.5)
let low = start
while low > 0
  let below = low - 1
  if shp_dev[below] > bound
    break
  end
  if follow_dev[below] > bound
    break
  end
  let low = below
end
let high = start
while high < count - 1
  let above = high + 1
  if shp_dev[above] > bound
    break
  end
  if follow_dev[above] > bound
    break
  end
  let high = above
end
let window_lo_v = base_at[low]
let window_hi_v = base_at[high]
let nominal_shp_dev = shp_dev[start]
let nominal_follow_dev = follow_dev[start]
print window_lo_v window_hi_v nominal_shp_dev nominal_follow_dev

* List the deviations every 20 mV of baseline or so
let every = floor(0.02/(slope*per_index*10) + 0.5)
let i = 0
while i < count
  let b = base_at[i]
  let ds = shp_dev[i]
  let df = follow_dev[i]
  echo "baseline $&b V: shp $&ds, follower $&df % FS"
  let i = i + every
end
.endc
.end
