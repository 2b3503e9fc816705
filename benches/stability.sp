Follower stability: loop gain of both followers with their real loads, across the input range, in track and hold
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param sel=0
.param level={0.2 + sel*(vdd - 0.5)/3}
.param tracking=1

* SUPPLY
Vdda VDDA 0 {vdd}

* BIAS
* ib_sink feeds the calibration sink in the chip; here it sinks from the supply
Xbias VDDA 0 ibias1 ibias2 VDDA redac_bias

* INPUT
* level source through 180 kohm into the core's node, the source impedance of the DAC node
Vlevel lev 0 {level}
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780

* SAMPLING CONTROL
* the chip's own buffer, held high (track) or low (hold)
Vsamp sctl 0 {tracking*vdd}
Xbuf sctl 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* CHAIN
* Vinj1 and Vinj2 break each loop between out and inn; the gate on inn makes the
* series injection exact, and the DC loop stays closed
Xf1 VDDA 0 ibias1 node inn1 buf redac_follower
Vinj1 buf inn1 dc 0 ac 0
* the drawn core: its own RC network and bank load the node, the driver released (bit low,
* rel high) and the bank's largest bit on, near the trim the search picks
Xcore VDDA 0 0 VDDA samp 0 0 0 0 0 0 0 0 0 0 0 VDDA node buf hold vout redac_core
Xf2 VDDA 0 ibias2 hold inn2 vout redac_follower rated_load=1
Vinj2 vout inn2 dc 0 ac 0
* the rated 5 pF load, the user's own capacitance: it does not follow the IP's cap corner
Cload vout 0 5p

.control
set num_threads=1
* A failed measure keeps its last value, so each one is preset to a value no run can give.
* Each ac run opens a new plot, so the running worst values are kept in variables.
set failures = 0
set worst1 = 1000
set worst2 = 1000
set gain1 = 1000
set gain2 = 1000
foreach state 1 0
  alterparam tracking = $state
  foreach point 0 1 2 3
    alterparam sel = $point
    reset

    alter @vinj1[acmag] = 1
    alter @vinj2[acmag] = 0
    ac dec 40 10 200meg
    let loop = -v(buf)/v(inn1)
    let mag = db(loop)
    let margin = 180 + cph(loop)*180/pi
    let cross1 = -1e6
    let pm1 = -1e6
    let dc1 = -1e6
    meas ac cross1 when mag=0 cross=1
    meas ac pm1 find margin when mag=0 cross=1
    meas ac dc1 find mag at=10
    if cross1 = -1e6 | pm1 = -1e6 | dc1 = -1e6
      set failures = 1
    end
    if pm1 < $worst1
      set worst1 = "$&pm1"
    end
    if dc1 < $gain1
      set gain1 = "$&dc1"
    end
    echo "first, track $state, level $point: pm $&pm1 ugf $&cross1 gain $&dc1"

    * In hold the second follower's input floats, so it is judged in track only.
    if $state = 1
      alter @vinj1[acmag] = 0
      alter @vinj2[acmag] = 1
      ac dec 40 10 200meg
      let loop = -v(vout)/v(inn2)
      let mag = db(loop)
      let margin = 180 + cph(loop)*180/pi
      let cross2 = -1e6
      let pm2 = -1e6
      let dc2 = -1e6
      meas ac cross2 when mag=0 cross=1
      meas ac pm2 find margin when mag=0 cross=1
      meas ac dc2 find mag at=10
      if cross2 = -1e6 | pm2 = -1e6 | dc2 = -1e6
        set failures = 1
      end
      if pm2 < $worst2
        set worst2 = "$&pm2"
      end
      if dc2 < $gain2
        set gain2 = "$&dc2"
      end
      echo "second, level $point: pm $&pm2 ugf $&cross2 gain $&dc2"
    end
  end
end

if $failures = 0
  echo "pm_first_deg = $worst1"
  echo "pm_second_deg = $worst2"
  echo "loop_gain_first_db = $gain1"
  echo "loop_gain_second_db = $gain2"
else
  echo "stability: a measure failed"
end
.endc
.end
