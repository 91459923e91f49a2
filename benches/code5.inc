* =====================================================================
* code5.inc             Threshold code 5, half of 250 uA
* =====================================================================

vthr0  thr0s  0      {vddl}
rthr0  thr0s  thr0   1k
vthr1  thr1s  0      0
rthr1  thr1s  thr1   1k
vthr2  thr2s  0      {vddl}
rthr2  thr2s  thr2   1k
