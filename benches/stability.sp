* stability: loop gain of both followers with their real loads, across the input range
.include ../cells/redac_follower.spice
.include ../cells/redac_sample.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param sel=0
.param level={sel == 0 ? 0.2 : (sel == 1 ? vdd/2 : vdd - 0.3)}

* SUPPLY
Vdda VDDA 0 {vdd}

* BIAS
* bench stand-in for redac_bias: 1 uA sunk out of each ibias pin through a kit resistor
Xrb1 ibias1 ib1 0 sky130_fd_pr__res_high_po w=1.41 l=43
Ib1 ib1 0 1u
Xrb2 ibias2 ib2 0 sky130_fd_pr__res_high_po w=1.41 l=43
Ib2 ib2 0 1u

* INPUT
* level source through the RC node's 180 kohm and 5 pF
Vlevel lev 0 {level}
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780
Xcnode node 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* SAMPLING CONTROL
* switch held in track, driven like the chip's own control
Vsamp sctl 0 {vdd}
Xbuf sctl 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* CHAIN
* Vinj1 and Vinj2 break each loop between out and inn with the DC loop closed
Xf1 VDDA 0 ibias1 node inn1 buf redac_follower
Vinj1 buf inn1 dc 0 ac 0
Xs VDDA 0 samp buf hold vout redac_sample
Xf2 VDDA 0 ibias2 hold inn2 vout redac_follower
Vinj2 vout inn2 dc 0 ac 0
* 50 x 50 MIM: the rated 5 pF load
Xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
let worst1 = 1000
let worst2 = 1000
let gain1 = 1000
let gain2 = 1000
let ugf1 = 0
let ugf2 = 0
let pm_here1 = 0
let pm_here2 = 0
foreach point 0 1 2
  alterparam sel = $point
  reset

  alter @vinj1[acmag] = 1
  alter @vinj2[acmag] = 0
  ac dec 40 10 200meg
  let loop = -v(buf)/v(inn1)
  let mag = db(loop)
  let margin = 180 + cph(loop)*180/pi
  meas ac cross1 when mag=0 cross=1
  meas ac pm1 find margin when mag=0 cross=1
  meas ac dc1 find mag at=10
  if pm1 < worst1
    let worst1 = pm1
  end
  if dc1 < gain1
    let gain1 = dc1
  end
  let ugf1 = cross1
  let pm_here1 = pm1

  alter @vinj1[acmag] = 0
  alter @vinj2[acmag] = 1
  ac dec 40 10 200meg
  let loop = -v(vout)/v(inn2)
  let mag = db(loop)
  let margin = 180 + cph(loop)*180/pi
  meas ac cross2 when mag=0 cross=1
  meas ac pm2 find margin when mag=0 cross=1
  meas ac dc2 find mag at=10
  if pm2 < worst2
    let worst2 = pm2
  end
  if dc2 < gain2
    let gain2 = dc2
  end
  let ugf2 = cross2
  let pm_here2 = pm2
  echo "level $point: pm1 $&pm_here1 ugf1 $&ugf1 pm2 $&pm_here2 ugf2 $&ugf2"
end
echo "pm_first_deg = $&worst1"
echo "pm_second_deg = $&worst2"
echo "loop_gain_first_db = $&gain1"
echo "loop_gain_second_db = $&gain2"
.endc
.end
