* Sibtau Rp bank

.subckt sibtau_rpbank gi vbi b0 b1 b2 en vdd vss

* fixed branch, about 600 ohm with its switch, which is Rp at code 7
* The delay peaks near 700 ohm at tt, so code 7 stays below it to keep every step positive.
* The switches sit at the vbi end so that their junctions stay off Mi's gate.
XRF gi xf vss rppd w=1u l=1.87u b=0
XSF xf enb vbi vdd sg13_lv_pmos w=40u l=0.13u ng=20 ad=5.80p as=6.38p pd=45.8u ps=50.4u

* binary branches of equal units, about 3 kohm each with its switch
XR00 gi x00 vss rppd w=0.5u l=5.17u b=0
XS00 x00 g0 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR10 gi x10 vss rppd w=0.5u l=5.17u b=0
XS10 x10 g1 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR11 gi x11 vss rppd w=0.5u l=5.17u b=0
XS11 x11 g1 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR20 gi x20 vss rppd w=0.5u l=5.17u b=0
XS20 x20 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR21 gi x21 vss rppd w=0.5u l=5.17u b=0
XS21 x21 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR22 gi x22 vss rppd w=0.5u l=5.17u b=0
XS22 x22 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR23 gi x23 vss rppd w=0.5u l=5.17u b=0
XS23 x23 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u

* enable inverter
XNE enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPE enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

* switch gates, high when the bit is set or the bank sleeps
XNB0 bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPB0 bn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNA0 g0 bn0 na0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNC0 na0 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPA0 g0 bn0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPC0 g0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

XNB1 bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPB1 bn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNA1 g1 bn1 na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNC1 na1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPA1 g1 bn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPC1 g1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

XNB2 bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPB2 bn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNA2 g2 bn2 na2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNC2 na2 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPA2 g2 bn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPC2 g2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

* sleep pull-down of Mi's gate, minimum size to keep capacitance off gi
XPD gi enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

.ends sibtau_rpbank
