* p+ substrate ring on vss, no devices
.subckt guard_p vss
.ends
