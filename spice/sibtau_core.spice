* Sibtau delay core with its Rp bank

.subckt sibtau_core in d vpg is_ref bias_en vbi b0 b1 b2 bank_en vdd vss

* common-source device and feedback resistor
* M1 is wide and lightly biased for gm1 near 12 mS at about 1.1 mA, at Mi's current density
* because both gates sit at vb.
XM1 d in t vss sg13_lv_nmos w=135u l=0.13u ng=54 ad=19.57p as=20.30p pd=150.7u ps=156.2u
* R1 sets gm1*R1 against the tank's series resistance and loss, where the delay is flattest.
XR1 in d vss rppd w=2u l=1.47u b=0

* load on d
* RL carries about a third of M1's current with far less capacitance than a PMOS of the same
* current, and the servo's PMOS supplies the rest. RL must stay below M1's current at 1.26 V.
* Its switch opens in sleep, since RL would otherwise feed vb through R1 and the termination.
XSL rl biasb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 ad=5.80p as=6.38p pd=45.8u ps=50.4u
XRL rl d vss rppd w=2u l=5.1u b=0
XMP d vpg vdd vdd sg13_lv_pmos w=46u l=0.13u ng=23 ad=6.96p as=6.96p pd=55.0u ps=55.0u

* active inductor device
XMI vdd gi t vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=11.60p as=12.32p pd=89.3u ps=94.9u
* Gate-source capacitance raises Cg against Mi's Cgd, which lowers the divider loss.
XCX gi t cap_cmim w=3.3u l=3.3u

* tank sink and its mirror, ratio 14/3
XMS t is_ref vss vss sg13_lv_nmos w=84u l=0.13u ng=42 ad=12.18p as=12.76p pd=96.2u ps=100.8u
* The diode is six fingers of 3 um at the sink's current density, drawn as one device whose
* fingers take separate draws, because a single finger set the tank current to a few percent.
XMR is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
XMR1 is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
XMR2 is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
XMR3 is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
XMR4 is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
XMR5 is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
* Decouple the mirror gate so that Ms's Cgd does not couple the tank into the diode.
XCG is_ref vss cap_cmim w=26u l=26u

* sleep discharge of the mirror gate
XMNI biasb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.6u ps=1.6u
XMPI biasb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XMD is_ref biasb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u

* fixed branch, about 390 ohm with its switch, which is Rp at code 7
* The drawn core's delay peaks near 430 ohm at tt, because its wiring adds to the tank's
* capacitance, so code 7 stays below the peak to keep every step positive.
* The switches sit at the vbi end so that their junctions stay off Mi's gate.
XRF gi xf vss rppd w=1u l=0.94u b=0
XSF xf bankb vbi vdd sg13_lv_pmos w=40u l=0.13u ng=20 ad=5.80p as=6.38p pd=45.8u ps=50.4u

* binary branches of equal units, about 1.7 kohm each with its switch
XR00 gi x00 vss rppd w=0.5u l=2.59u b=0
XS00 x00 g0 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR10 gi x10 vss rppd w=0.5u l=2.59u b=0
XS10 x10 g1 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR11 gi x11 vss rppd w=0.5u l=2.59u b=0
XS11 x11 g1 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR20 gi x20 vss rppd w=0.5u l=2.59u b=0
XS20 x20 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR21 gi x21 vss rppd w=0.5u l=2.59u b=0
XS21 x21 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR22 gi x22 vss rppd w=0.5u l=2.59u b=0
XS22 x22 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XR23 gi x23 vss rppd w=0.5u l=2.59u b=0
XS23 x23 g2 vbi vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u

* enable inverter
XNE bankb bank_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPE bankb bank_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

* switch gates, high when the bit is set or the bank sleeps
XNB0 bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPB0 bn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNA0 g0 bn0 na0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNC0 na0 bank_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPA0 g0 bn0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPC0 g0 bank_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

XNB1 bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPB1 bn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNA1 g1 bn1 na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNC1 na1 bank_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPA1 g1 bn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPC1 g1 bank_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

XNB2 bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPB2 bn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNA2 g2 bn2 na2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XNC2 na2 bank_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPA2 g2 bn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XPC2 g2 bank_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u

* sleep pull-down of Mi's gate, minimum size to keep capacitance off gi
XPD gi bankb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

.ends sibtau_core
