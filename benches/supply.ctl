* supply current of a pulse-skipping pump over one whole skip cycle, from one burst and the skip after it
*
* A skip cycle lasts up to about 45 us in TX at tt, too long for a run with the decoder's gates. In
* a steady cycle the rail rises during the skip by as much as it falls over the burst, at the
* slope that the load and leakage set, so one burst and a few microseconds of skip give the cycle:
*   window W  whole clock periods from half a period before the burst to settle after it
*   drop      rail at the start of W minus rail at its end (same clock phase, so ripple cancels)
*   slope     rise of the rail over the skip window S that follows W, between its first and last
*             microsecond
*   skip      drop / slope, the time the rail takes to come back
*   idd       (charge in W + static current over S times skip) / (W + skip)
*
* The deck sets, before it includes this file:
*   burst_flag  the pump's enable (high while it pumps), rail  the negative rail,
*   supply      the current drawn from VDD (positive), half  the enable's threshold,
*   t_after     the earliest start of the burst, period  the clock period,
*   settle      time kept after the burst, skip_window  the length of S (whole periods)
* It prints idd_ua and cycle_us, or a line starting with error.

let found = 0
let fits = 0
let quiet = 0
let count = length(time)
let ready = 0
let ready = (length(burst_flag) eq count) & (length(rail) eq count) & (length(supply) eq count) & (period gt 0) & (skip_window gt 2u) & (settle ge 0)
if ready eq 0
  echo "error: supply needs burst_flag, rail and supply vectors, a period, a settle time and a skip window over 2 us"
end

if ready
  let sim_last = time[count - 1]
  meas tran t_rise when burst_flag=$&half rise=1 td=$&t_after
  meas tran t_fall when burst_flag=$&half fall=1 td=$&t_rise
  let found = (t_rise gt t_after) & (t_fall gt t_rise)
  if found eq 0
    echo "error: supply found no whole pump burst after t_after"
  end
end

if found
  * window W, whole periods from half a period before the burst
  let t_w0 = t_rise - period/2
  let periods = ceil((t_fall + settle - t_w0)/period)
  let t_w1 = t_w0 + periods*period
  let t_s1 = t_w1 + skip_window
  let fits = (t_w0 gt time[0]) & (t_s1 le sim_last)
  if fits eq 0
    echo "error: supply's burst window and skip window do not fit in the run"
  end
end

if fits
  * the skip window must hold no burst
  meas tran flag_max max burst_flag from=$&t_w1 to=$&t_s1
  let quiet = (flag_max lt half)
  if quiet eq 0
    echo "error: supply found another pump burst in the skip window"
  end
end

if quiet
  meas tran charge_w integ supply from=$&t_w0 to=$&t_w1
  meas tran rail_w0 find rail at=$&t_w0
  meas tran rail_w1 find rail at=$&t_w1
  meas tran i_static avg supply from=$&t_w1 to=$&t_s1
  let t_first_end = t_w1 + 1u
  let t_last_start = t_s1 - 1u
  meas tran rail_first avg rail from=$&t_w1 to=$&t_first_end
  meas tran rail_last avg rail from=$&t_last_start to=$&t_s1
  let slope = (rail_last - rail_first)/(skip_window - 1u)
  let drop = rail_w0 - rail_w1
  let sensible = (slope gt 0) & (drop gt 0) & (charge_w gt 0) & (i_static gt 0)
  if sensible eq 0
    echo "error: supply needs a rail that falls over the burst and rises in the skip, and a positive current"
  else
    let window = t_w1 - t_w0
    let skip = drop/slope
    let idd = (charge_w + i_static*skip)/(window + skip)
    let idd_ua = idd/1u
    let cycle_us = (window + skip)/1u
    print idd_ua cycle_us
  end
end
