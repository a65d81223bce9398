* Sibtau all-pass delay core with its Rp bank

.subckt sibtau_apcore in d vpl is_g vbi gf g0 g1 g2 sleep vdd vss

* common-source device
* M1 and Mi sit in one isolated p-well tied to t, so neither has body effect loss on the tank.
XM1 d in t t sg13_lv_nmos w=40u l=0.13u ng=16 ad=5.8p as=6.4p pd=46.4u ps=51.2u
XR1 in d vss rppd w=4u l=1.6u b=0

* PMOS load, mirrored from the bias block
XMP d vpl vdd vdd sg13_lv_pmos w=60u l=0.13u ng=24 ad=8.7p as=9.6p pd=69.6u ps=76.8u

* active inductor device and gyrator capacitor
XMI vdd gi t t sg13_lv_nmos w=100u l=0.13u ng=40 ad=14.5p as=15.1p pd=116u ps=121u
XCX gi t cap_cmim w=14u l=14u

* tank sink, its drain junction is most of Cp
XMS t is_g vss vss sg13_lv_nmos w=200u l=0.13u ng=80 ad=29p as=29.4p pd=232u ps=236u

* fixed branch of the Rp bank, joined with the bias
XRF gi xf vss rppd w=2u l=1.44u b=0
XSF xf gf vbi vdd sg13_lv_pmos w=40u l=0.13u ng=16 ad=5.8p as=6.4p pd=46.4u ps=51.2u

* binary units, each about 3 kohm with its own switch at the vbi end
XR00 gi x00 vss rppd w=0.5u l=5.56u b=0
XS00 x00 g0 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR10 gi x10 vss rppd w=0.5u l=5.56u b=0
XS10 x10 g1 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR11 gi x11 vss rppd w=0.5u l=5.56u b=0
XS11 x11 g1 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR20 gi x20 vss rppd w=0.5u l=5.56u b=0
XS20 x20 g2 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR21 gi x21 vss rppd w=0.5u l=5.56u b=0
XS21 x21 g2 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR22 gi x22 vss rppd w=0.5u l=5.56u b=0
XS22 x22 g2 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR23 gi x23 vss rppd w=0.5u l=5.56u b=0
XS23 x23 g2 vbi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* sleep pull-down of Mi's gate
XPD gi sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

.ends sibtau_apcore
