* ---------------------------------------------------------------------------
* rx_cml_offset.spice: stand-in buffer whose offset follows VT
* ---------------------------------------------------------------------------

.param low_mv=-2.0 high_mv=1.0

.subckt bias_ref VBN IOUT VDD VSS
Rvbn VBN VSS 10k
Rout IOUT VSS 10k
.ends bias_ref

* Offset moves in a line from low_mv at 0.87 V to high_mv at 0.93 V
.subckt rx_cml A A_N Y Y_N VBN VDD VSS
Boffset OFF VSS V = (low_mv + (high_mv - low_mv) * ((v(A) + v(A_N)) / 2 - 0.87) / 0.06) / 1000
By      Y   VSS V = 0.9 + 5 * (v(A) - v(A_N) - v(OFF))
Byn     Y_N VSS V = 0.9 - 5 * (v(A) - v(A_N) - v(OFF))
.ends rx_cml
