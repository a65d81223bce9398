* Sibtau input network

.subckt sibtau_input in term vb vss

* termination and bias
xrterm term vb vss rppd w=10u l=1.66u b=0   ; 50 ohm, wide for the RF current
xrb vb in vss rppd w=1u l=11u b=0   ; 2.9 kohm

* vb decoupling, 40 pF (8 ohm at 0.5 GHz)
* The termination returns its RF current into vb, so the decoupling is placed next to xrterm.
xcvb1 vb vss cap_cmim w=95u l=95u
xcvb2 vb vss cap_cmim w=95u l=95u
xcvb3 vb vss cap_cmim w=95u l=95u

.ends sibtau_input
