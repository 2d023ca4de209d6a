* common bench parts: supplies, reference, enable driver, bias source, buffer and load
* each deck adds the step source on node step, the level code and the sense line from vfb to vout

.include tb/string.sp
.include spice/navbuf_top.sp
.include spice/navbuf_lvl_dec.sp

* signoff drops this copy from the decks and gives its own, but the model bench's
* decks take only the core from signoff and need it
.include spice/navbuf_lvl.sp

* supplies, with the mirror and the inverter on vdd_tb so that vdd carries the cell alone
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_tb 0 {vdd}

* reference through a 1 kohm source resistance
vref ref 0 {vref}
rsrc ref vin 1k

* enable through a kit inverter
xinv en step vdd_tb vss sg13g2_inv_1

* 10 ua bias mirror, 2 um long for output resistance
iref dref 0 10u
xmref dref dref vdd_tb vdd_tb sg13_lv_pmos w=4u l=2u
xmout nib dref vdd_tb vdd_tb sg13_lv_pmos w=4u l=2u
vib nib ibias 0

* buffer, string and load capacitor
xdut vdd vss en lvl0 lvl1 lvl2 vin vfb vout ibias navbuf_top
xload vout vss navbuf_string
cl vout vss {cload}
