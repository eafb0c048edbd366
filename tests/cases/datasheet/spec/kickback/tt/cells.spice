* The cells of bench kickback
* core
.subckt core VH BOT
.ends
