* Sibtau cell under test for the model bench, with unit current injections

vsupply vdd 0 {vdd}
vemf emf 0 dc 0 ac 0
.include @ROOT@/benches/chain.inc

* cell under test, first of a line, so term is tied to in
xdut in in out iref bias_en bank_en b0 b1 b2 out_en vb_ok vdd 0 sibtau
.include @ROOT@/benches/static.inc

* one injection at a time is switched on in the control block
iinject_in 0 in dc 0 ac 0
iinject_t 0 xdut.xcore.t dc 0 ac 0
iinject_d 0 xdut.d dc 0 ac 0
iinject_gi 0 xdut.xcore.gi dc 0 ac 0
iinject_is 0 xdut.is_ref dc 0 ac 0
iinject_g 0 xdut.xgain.g dc 0 ac 0
iinject_out 0 out dc 0 ac 0
iinject_inl 0 inl dc 0 ac 0
