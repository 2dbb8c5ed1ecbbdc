IF follower stability with its output load

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsense vdd vdd_amp 0
iref vdd iref 10u
xbias iref vbs vbo vcm vdd 0 bias

* FOLLOWER
* The loop is broken by a series source between out and inn, which keeps the follower's operating point.
vin inp vcm dc 0 ac 0
xamp inp inn out vbo vdd_amp 0 opamp
vinj inn out dc 0 ac 0

* IF LOAD
cload out 0 1p
rload out 0 10k

.control
set valid = 1

* INPUT AT VCM, THEN AT 0.42 V
foreach run 1 2
  op
  if $run = 2
    let shift = 0.42 - v(vcm)
    alter vin dc = $&shift
    op
  end
  let out_dc = v(out)
  let idd_ua = 1e6 * i(vsense)
  set out_dc = $&out_dc
  set idd_ua = $&idd_ua

  * LOOP GAIN
  alter vinj acmag = 1
  alter vin acmag = 0
  ac dec 50 1k 10g
  let loop = -v(out) / v(inn)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ugf = -1
  meas ac ugf when loop_db = 0 fall = 1
  let pm = -1000
  if ugf > 0
    let phase_at_ugf = 1000
    meas ac phase_at_ugf find loop_phase at = ugf
    if phase_at_ugf < 1000
      let pm = 180 + phase_at_ugf
    end
  end
  if pm < -999
    set valid = 0
  end
  let ugf_mhz = ugf / 1e6
  let dc_gain = loop_db[0]
  set pm = $&pm
  set ugf_mhz = $&ugf_mhz
  set dc_gain = $&dc_gain

  * CLOSED-LOOP LOSS
  alter vinj acmag = 0
  alter vin acmag = 1
  ac lin 1 10meg 10meg
  let loss = -db(v(out) / v(inp))
  set loss = $&loss

  if $run = 1
    if $pm > -999
      echo "phase_margin_vcm_deg = $pm"
    end
    echo "ugf_mhz = $ugf_mhz"
    echo "loss_10mhz_db = $loss"
    echo "out_dc_v = $out_dc"
    echo "idd_ua = $idd_ua"
    echo "loop_gain_db = $dc_gain"
  else
    if $pm > -999
      echo "phase_margin_high_deg = $pm"
    end
    echo "ugf_high_mhz = $ugf_mhz"
    echo "loss_10mhz_high_db = $loss"
    echo "out_dc_high_v = $out_dc"
  end
end

* A run whose loop gain never crosses 0 dB leaves its margin unprinted, so the
* post script fails on it.
if $valid = 0
  echo "no unity-gain crossing in one of the runs"
end
.endc

.end
