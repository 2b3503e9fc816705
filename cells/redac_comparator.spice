.subckt redac_comparator VDDA VSS pwr in q

* POWER CONTROL
xpwrp pwrb pwr VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwrn pwrb pwr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/0.5: header drop stays small against the input pair at every corner
xheader head pwrb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds first low while off, so q is low and no glitch comes at wake-up
xclamp first pwrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST STAGE
* Both devices are lvt, so their thresholds move together and the trip stays near
* 0.455 VDD over process, supply and temperature.
* 0.42/0.45 against 0.42/0.4: trip at 0.436 to 0.446 VDD, 50 to 100 mV under V(512) on the
* trimmed node; at the trip the Miller gain of about 25 brings the input to about 5 fF, so L
* is kept short
xinp first in head VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinn first in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 fF: limits the noise bandwidth
xcfirst first VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* RESTORING STAGE
* 0.42/1: long devices cut the crowbar current while first moves slowly
xrp1 second first VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn1 second first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2 q second VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2 q second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRING
* wire estimate, route to the synchroniser
cw1 q VSS 10f
.ends redac_comparator
