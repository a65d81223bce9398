Sibtau input compression at 2 GHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
* the available power steps up by 1 dB every 4 ns from -24 dBm, in one run
vlevel level 0 pwl(0 -24
+ 4n -24 4.05n -23 8n -23 8.05n -22 12n -22 12.05n -21 16n -21 16.05n -20 20n -20 20.05n -19
+ 24n -19 24.05n -18 28n -18 28.05n -17 32n -17 32.05n -16 36n -16 36.05n -15 40n -15 40.05n -14
+ 44n -14 44.05n -13 48n -13 48.05n -12 52n -12 52.05n -11 56n -11 56.05n -10 60n -10 60.05n -9
+ 64n -9 64.05n -8 68n -8 68.05n -7 72n -7 72.05n -6 76n -6 76.05n -5 80n -5 80.05n -4
+ 84n -4 84.05n -3 88n -3 88.05n -2 92n -2 92.05n -1 96n -1 96.05n 0 100n 0 100.05n 1
+ 104n 1 104.05n 2 108n 2 108.05n 3 112n 3)
bemf emf 0 v = sqrt(0.4*pow(10, v(level)/10))*sin(2*pi*2e9*time)
.include chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau
.include static.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 112n 0 20p
wrdata p1db.dat v(emf) v(out)
.endc
.end
