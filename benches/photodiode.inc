* ==============================================================================
* photodiode.inc  Bench model of the sliced photodiode
* ==============================================================================
* Eight equal pieces of the 14 pF diode. The cathode goes to its own bias
* source, so the photocurrent is never counted in the macro's supply current.

.subckt photodiode_piece anode cathode
Cj      anode cathode 1.75p
.ends photodiode_piece

.subckt photodiode in1 in2 in3 in4 in5 in6 in7 in8 cathode
X1      in1 cathode photodiode_piece
X2      in2 cathode photodiode_piece
X3      in3 cathode photodiode_piece
X4      in4 cathode photodiode_piece
X5      in5 cathode photodiode_piece
X6      in6 cathode photodiode_piece
X7      in7 cathode photodiode_piece
X8      in8 cathode photodiode_piece
.ends photodiode
