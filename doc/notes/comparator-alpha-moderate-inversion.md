# First-stage trip point moved too much with the rail

With an 8/1 um input NMOS the first stage worked in moderate inversion, and its trip point moved by 0.20 V per volt of rail at typical and 0.25 at slow_hot. An input of 16/0.5 um has the same gate area but four times the W/L, so it sits deeper in weak inversion. Alpha is now 0.08 to 0.12 over the corners (comparator block bench, schematic).
