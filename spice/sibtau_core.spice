* Sibtau delay core

.subckt sibtau_core in d vpg gi is_ref en vdd vss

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
XSL rl enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 ad=5.80p as=6.38p pd=45.8u ps=50.4u
XRL rl d vss rppd w=2u l=5.1u b=0
XMP d vpg vdd vdd sg13_lv_pmos w=46u l=0.13u ng=23 ad=6.96p as=6.96p pd=55.0u ps=55.0u

* active inductor device
XMI vdd gi t vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=11.60p as=12.32p pd=89.3u ps=94.9u
* Gate-source capacitance raises Cg against Mi's Cgd, which lowers the divider loss.
XCX gi t cap_cmim w=3.3u l=3.3u

* tank sink and its mirror, ratio 28
XMS t is_ref vss vss sg13_lv_nmos w=84u l=0.13u ng=42 ad=12.18p as=12.76p pd=96.2u ps=100.8u
XMR is_ref is_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.6u ps=6.6u
* Decouple the mirror gate so that Ms's Cgd does not couple the tank into the diode.
XCG is_ref vss cap_cmim w=26u l=26u

* sleep discharge of the mirror gate
XMNI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.6u ps=1.6u
XMPI enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
XMD is_ref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u

* estimated wiring
CWT t vss 8f
CWD d vss 6f
CWG gi vss 3f

.ends sibtau_core
