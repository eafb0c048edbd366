* The cells of bench ramp
* core, extracted by Magic
.subckt core VH BOT
.ends
* track_hold
.subckt track_hold VIN VH
.ends
