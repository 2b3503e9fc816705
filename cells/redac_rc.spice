* RC network: res_high_po in eight segments and the fixed MIM

.subckt redac_rc drive node VSS

* RESISTOR
* eight 96.5 um segments at w = 1.41 um: 180 kohm at tt 27 C, and eight pieces so the
* distributed poly capacitance to substrate is simulated; 1.41 um keeps the CD spread near 1%
XR1 drive n1 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR2 n1 n2 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR3 n2 n3 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR4 n3 n4 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR5 n4 n5 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR6 n5 n6 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR7 n6 n7 VSS sky130_fd_pr__res_high_po_1p41 l=96.5
XR8 n7 node VSS sky130_fd_pr__res_high_po_1p41 l=96.5

* FIXED CAPACITOR
* 39.6 um square, 3.20 pF: sized so the bank stays centred on the kit's RC spread with the drawn
* core's wiring on the node, so ss devices with res and cap low at -40 C still find a trim below
* the top of the bank, and ff devices with res and cap high at 85 C one above its bottom
* drawn as four parallel 19.8 um units because the kit's generator stops at 30 um a side; the
* area is the same, the perimeter doubles to 316.8 um and the model's edge term adds 0.9%
XC1 node VSS sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XC2 node VSS sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XC3 node VSS sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XC4 node VSS sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8

.ends redac_rc
