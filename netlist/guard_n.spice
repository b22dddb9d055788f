* n well ring with n+ tap on vdd, no devices
.subckt guard_n vdd
.ends
