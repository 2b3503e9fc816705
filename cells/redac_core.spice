* Drawn core: driver, RC network, trim bank and sampling switch

.include redac_driver.spice
.include redac_rc.spice
.include redac_trim.spice
.include redac_sample.spice

.subckt redac_core VDDA VSS bit rel samp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 node buf hold vout
Xdriver VDDA VSS bit rel drive redac_driver
Xrc drive node VSS redac_rc
Xtrim VSS node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 redac_trim
Xsample VDDA VSS samp buf hold vout redac_sample
.ends redac_core
