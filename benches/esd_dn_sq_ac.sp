esd_dn_sq_ac: input capacitance at PAD = 1.0 V
* ---------------------------------------------------------------------------
* esd_dn_sq_ac.sp: input capacitance at PAD = 1.0 V
* ---------------------------------------------------------------------------

Xdut PAD 0 esd_dn_sq
Vpad PAD 0 dc 1.0 ac 1

.control
ac lin 1 10k 10k
let cin_ff = imag(-i(vpad)) / (2 * pi * 10e3) * 1e15
echo "cin_ff = $&cin_ff"

ac lin 1 1g 1g
let cin_1g_ff = imag(-i(vpad)) / (2 * pi * 1e9) * 1e15
echo "cin_1g_ff = $&cin_1g_ff"
.endc

.end
