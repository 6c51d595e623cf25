* path gains and termination from the 245 MHz probes

* check the nodes and the mode list
* A failed let leaves ready at zero, so a missing node stops the measurement here. The mode
* vectors need two entries or more, because ngspice cannot index a scalar.
let count = length(time)
let ready = 0
let ready = (length(v(ANT)) eq count) & (length(v(TX)) eq count) & (length(v(RX)) eq count) & (length(v(tx_source)) eq count) & (length(v(ant_source)) eq count) & (length(tx_probe) gt 1) & (length(ant_probe) eq length(tx_probe)) & (length(want_tx) eq length(tx_probe)) & (length(want_rx) eq length(tx_probe)) & (length(want_term) eq length(tx_probe))
if ready eq 0
  echo "error: probe needs v(ANT), v(TX), v(RX), v(tx_source), v(ant_source) and two or more modes, each with a tx_probe, ant_probe and want entry"
end

if ready
  * project each node onto the probe phase over whole bursts
  * A node's phasor is a + jb for the wave a sin(wt) + b cos(wt).
  let w = 2*pi*probe
  let sin_ant = v(ANT)*sin(w*time)
  let cos_ant = v(ANT)*cos(w*time)
  let sin_tx = v(TX)*sin(w*time)
  let cos_tx = v(TX)*cos(w*time)
  let sin_rx = v(RX)*sin(w*time)
  let cos_rx = v(RX)*cos(w*time)
  let sin_tx_source = v(tx_source)*sin(w*time)
  let cos_tx_source = v(tx_source)*cos(w*time)
  let sin_ant_source = v(ant_source)*sin(w*time)
  let cos_ant_source = v(ant_source)*cos(w*time)
  let sim_first = time[0]
  let sim_last = time[count - 1]

  let on_gain = 0.7
  let off_gain = 0.1
  let term_limit = 200
  let modes_ok = 0
  let measured = 0
  let mode = 0
  foreach name $modes
    let good = 0
    let good = mode lt length(tx_probe)
    if good eq 0
      echo "error: mode $name has no entry in tx_probe"
    end

    * place the burst windows of this mode
    if good
      let start = tx_probe[mode]
      let middle = start + burst
      let second = ant_probe[mode]
      let finish = second + burst
      let good = 0
      let good = (start ge sim_first) & (middle le sim_last) & (second ge sim_first) & (finish le sim_last)
      if good eq 0
        echo "error: mode $name probe bursts run outside the simulated time"
      end
    end

    * measure the TX probe: TX to ANT, and TX to RX for reading
    * A probe that never reaches its source node reads as an off path, so the available
    * voltage must be there. The benches make 100 mV available, and below 1 mV is taken as absent.
    if good
      meas tran src_a integ sin_tx_source from=$&start to=$&middle
      meas tran src_b integ cos_tx_source from=$&start to=$&middle
      meas tran ant_a integ sin_ant from=$&start to=$&middle
      meas tran ant_b integ cos_ant from=$&start to=$&middle
      meas tran rx_a integ sin_rx from=$&start to=$&middle
      meas tran rx_b integ cos_rx from=$&start to=$&middle
      let available = sqrt(src_a^2 + src_b^2)/2
      let probe_v = 0
      let probe_v = 2*available/burst
      if probe_v lt 1m
        echo "error: mode $name has no TX probe at tx_source"
        let good = 0
      end
    end
    if good
      let tx_ant = sqrt(ant_a^2 + ant_b^2)/available
      let tx_rx = sqrt(rx_a^2 + rx_b^2)/available
    end

    * measure the ANT probe: ANT to RX, and the load on ANT besides the two ports
    if good
      meas tran src_a integ sin_ant_source from=$&second to=$&finish
      meas tran src_b integ cos_ant_source from=$&second to=$&finish
      meas tran ant_a integ sin_ant from=$&second to=$&finish
      meas tran ant_b integ cos_ant from=$&second to=$&finish
      meas tran tx_a integ sin_tx from=$&second to=$&finish
      meas tran tx_b integ cos_tx from=$&second to=$&finish
      meas tran rx_a integ sin_rx from=$&second to=$&finish
      meas tran rx_b integ cos_rx from=$&second to=$&finish
      let available = sqrt(src_a^2 + src_b^2)/2
      let probe_v = 0
      let probe_v = 2*available/burst
      if probe_v lt 1m
        echo "error: mode $name has no ANT probe at ant_source"
        let good = 0
      end
    end

    * take the current into ANT less the currents out of the TX and RX ports
    * What is left flows into the termination and the off stacks, so it reads near 50 ohm
    * only while the termination is on. The common factor 2/burst of the integrals cancels.
    if good
      let ant_rx = sqrt(rx_a^2 + rx_b^2)/available
      let rest_a = (src_a - ant_a - tx_a - rx_a)/50
      let rest_b = (src_b - ant_b - tx_b - rx_b)/50
      let rest = 0
      let rest = sqrt(rest_a^2 + rest_b^2)
      if rest le 0
        echo "error: mode $name leaves no current for the load on ANT"
        let good = 0
      end
    end

    * judge the paths against those the mode wants
    if good
      let term_ohm = sqrt(ant_a^2 + ant_b^2)/rest
      let tx_right = want_tx[mode] ? tx_ant gt on_gain : tx_ant lt off_gain
      let rx_right = want_rx[mode] ? ant_rx gt on_gain : ant_rx lt off_gain
      let term_right = want_term[mode] ? term_ohm lt term_limit : term_ohm gt term_limit
      let right = tx_right & rx_right & term_right
      let modes_ok = modes_ok + right
      let measured = measured + 1

      let tx_ant_db = db(tx_ant)
      let ant_rx_db = db(ant_rx)
      let tx_rx_db = db(tx_rx)
      echo "mode $name, paths right: $&right"
      echo "tx_ant_db = $&tx_ant_db"
      echo "ant_rx_db = $&ant_rx_db"
      echo "tx_rx_db = $&tx_rx_db"
      echo "term_ohm = $&term_ohm"
    end
    let mode = mode + 1
  end

  * count only when every mode was measured
  if (measured eq mode) & (mode eq length(tx_probe))
    echo "modes_ok = $&modes_ok"
  else
    echo "error: $&measured of $&mode modes measured for the tx_probe entries, no modes_ok"
  end
end
