* switching time from the 2.45 GHz envelope

* resample on the output step
* The deck defines its inputs before the tran, because linearize starts a new plot that sees
* only the vectors of the const plot.
linearize v(ANT) v(RX)
let count = length(time)
let last = count - 1
let spacing = (time[last] - time[0])/last

* check the nodes, the step and the transition list
* A failed let leaves ready at zero, so a missing node stops the measurement here. The
* transition vectors need two entries or more, because ngspice cannot index a scalar. The
* hold is either one value for every burst or one entry per transition.
let ready = 0
let ready = (length(v(ANT)) eq count) & (length(v(RX)) eq count) & (abs(16*carrier*spacing - 1) lt 1e-3) & (length(mode_time) gt 1) & (length(make_time) eq length(mode_time)) & (length(into_rx) eq length(mode_time)) & ((length(hold) eq 1) | (length(hold) eq length(mode_time)))
if ready eq 0
  echo "error: envelope needs v(ANT), v(RX), a tran step of a sixteenth of a carrier period and two or more transitions, each with a mode_time, make_time and into_rx entry, and one hold or a hold for each"
end

if ready
  * sum the I and Q products
  let w = 2*pi*carrier
  let index = vector(count)
  let sum_ant_i = avg(v(ANT)*sin(w*time))*(index + 1)
  let sum_ant_q = avg(v(ANT)*cos(w*time))*(index + 1)
  let sum_rx_i = avg(v(RX)*sin(w*time))*(index + 1)
  let sum_rx_q = avg(v(RX)*cos(w*time))*(index + 1)

  * take the envelope over one carrier period, placed at the period's centre
  let upper = count - 17
  let env_time = time[8, last - 8]
  let env_ant = sqrt((sum_ant_i[16, last] - sum_ant_i[0, upper])^2 + (sum_ant_q[16, last] - sum_ant_q[0, upper])^2)/8
  let env_rx = sqrt((sum_rx_i[16, last] - sum_rx_i[0, upper])^2 + (sum_rx_q[16, last] - sum_rx_q[0, upper])^2)/8
  let env_first = env_time[0]
  let env_last = env_time[length(env_time) - 1]

  let pass = 0
  let worst = 0
  foreach name $transitions
    let good = 0
    let good = pass lt length(mode_time)
    if good eq 0
      echo "error: $name has no entry in mode_time"
    end

    * find the burst window of this transition
    if good
      let t_mode = mode_time[pass]
      let t_make = make_time[pass]
      let t_from = t_make - lead
      if length(hold) eq 1
        let t_end = t_make + hold
      else
        let t_end = t_make + hold[pass]
      end
      if into_rx[pass]
        let env = env_rx
      else
        let env = env_ant
      end
      let good = 0
      let good = (t_from ge env_first) & (t_end le env_last)
      if good eq 0
        echo "error: $name carrier burst runs outside the simulated envelope"
      end
    end

    * take the final envelope over the last 50 ns, and its drift over the 100 ns before
    * The carriers of the benches are hundreds of millivolts, so a final envelope below 1 mV
    * means that no carrier arrived.
    if good
      let in_tail = (env_time ge t_end - 50n) & (env_time le t_end)
      let in_early = (env_time ge t_end - 150n) & (env_time le t_end - 100n)
      let final = 0
      let final = mean(env*in_tail)/mean(in_tail)
      let early = mean(env*in_early)/mean(in_early)
      if final lt 1m
        echo "error: $name has no carrier at the end of its burst, final envelope $&final V"
        let good = 0
      end
    end
    if good
      let drift = 1
      let drift = abs(final - early)/final
      if drift gt 0.02
        echo "error: $name envelope still moving by $&drift at the end of its carrier burst"
        let good = 0
      end
    end

    * find the last point below 90% of the final envelope, so that ringing cannot end the count early
    if good
      let window = (env_time ge t_from) & (env_time le t_end)
      let below = window & (env lt 0.9*final)
      let t_below = 0
      let t_below = vecmax(below*env_time)
      if t_below lt t_from
        echo "error: $name envelope already at 90% before its make edge"
        let good = 0
      end
    end

    * report the switching time
    if good
      let t90 = t_below + step
      let t_switch = (t90 - t_mode)/1u
      let lead_in = (env_time ge t_from) & (env_time le t_from + 20n)
      let start_ratio = mean(env*lead_in)/mean(lead_in)/final
      echo "transition $name: final envelope $&final V, envelope before make $&start_ratio of final"
      echo "t_switch_us = $&t_switch"
      if into_rx[pass]
        echo "t_switch_rx_us = $&t_switch"
      end
      if t_switch gt worst
        let worst = t_switch
      end
    end

    * write the burst's envelope, one point a carrier period, and its marks for the datasheet
    if good
      let data_first = floor((t_from - env_first)/spacing)
      let data_last = floor((t_end - env_first)/spacing)
      let data_time = env_time[data_first, data_last]
      let data_value = env[data_first, data_last]
      let data_stride = 16
      set data_file = envelope_{$name}.dat
.include $ROOT/benches/plot_wave.ctl
      set data_marks = ( t_mode t_make t90 final )
      set data_file = envelope_{$name}_marks.dat
.include $ROOT/benches/plot_marks.ctl
    end
    let pass = pass + 1
  end

  * A deck with one transition gives its entries twice, because ngspice cannot index a vector of one.
  let named = (pass eq length(mode_time)) | ((pass eq 1) & (length(mode_time) eq 2) & (mode_time[0] eq mode_time[1]))
  if named eq 0
    echo "error: $&pass transitions named for the mode_time entries"
  end
  echo "worst switching time $&worst us"
end
