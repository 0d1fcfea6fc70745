* Package fixture: signal pin, supply and VSSIO pins
.subckt package_signal die board board_gnd
Lpin die pin 2n
Rpin pin board 0.2
Cpad die board_gnd 0.5p
.ends package_signal

.subckt package_supply die board
Lpin die pin 1n
Rpin pin board 0.1
.ends package_supply
