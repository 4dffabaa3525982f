* Delay inverters of both TDCs (IHP SG13G2, 1.2 V lv devices).
*
* One unit is Wn/Wp = 1/1.4 um, L = 0.13 um: trip point near VDD/2 so the rising and falling
* delays match (docs/milestone1.md). A delay inverter is `units` separate unit devices in
* parallel, drawn as separate gates: the kit's length mismatch (2 nm, not area-scaled) only
* averages over separately drawn devices. Sizes from the first milestone: 6 units in the
* delay line, 14 in the Vernier.

.subckt dinv_unit a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends dinv_unit

.subckt dinv6 a y vdd vss
X1 a y vdd vss dinv_unit
X2 a y vdd vss dinv_unit
X3 a y vdd vss dinv_unit
X4 a y vdd vss dinv_unit
X5 a y vdd vss dinv_unit
X6 a y vdd vss dinv_unit
.ends dinv6

.subckt dinv14 a y vdd vss
X1 a y vdd vss dinv_unit
X2 a y vdd vss dinv_unit
X3 a y vdd vss dinv_unit
X4 a y vdd vss dinv_unit
X5 a y vdd vss dinv_unit
X6 a y vdd vss dinv_unit
X7 a y vdd vss dinv_unit
X8 a y vdd vss dinv_unit
X9 a y vdd vss dinv_unit
X10 a y vdd vss dinv_unit
X11 a y vdd vss dinv_unit
X12 a y vdd vss dinv_unit
X13 a y vdd vss dinv_unit
X14 a y vdd vss dinv_unit
.ends dinv14

* Gate load of one unit: the gates of a unit inverter's two devices, drains and sources tied
* to their rails (MOS capacitors). Sets the Vernier's td1 - td2 with the same device type as
* the line itself, so the LSB tracks supply and temperature.
.subckt gload_unit a vdd vss
XP vdd a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XN vss a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends gload_unit
