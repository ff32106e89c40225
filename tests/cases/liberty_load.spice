* ---------------------------------------------------------------------------
* liberty_load.spice: known capacitors and supply resistor, no logic
* ---------------------------------------------------------------------------

*.PININFO A:I B:B Y:O VDD:P VSS:G
.subckt liberty_load VDD Y B A VSS

* A sees 35 fF with B held, B sees 15 fF with A held
C1 A VSS 25f
C2 A B   10f
C3 B VSS 5f
R1 B VSS 1k

* 100 uA from VDD at 1.2 V
R2 VDD VSS 12k
R3 Y   VSS 1k

.ends liberty_load
