* oscillator
.subckt oscillator outp outn vtune band0 band1 band2 band3 ready ib_tail ib_bank vdd vss
X_coil outp outn vdd vss coil
X_tank outp outn tail vtune b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vss tank
X_tail tail ib_tail outp outn ready vdd vss vco_tail
X_driver band0 band1 band2 band3 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vtune ready ib_bank vdd vss bank_driver
.ends oscillator
