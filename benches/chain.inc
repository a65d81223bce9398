* Sibtau bench around the cell under test

* load cell and bench reference on their own supplies
vload vddl 0 {vdd}
vreference vddr 0 {vdd}

* iref mirrors: diode on the bench supply, output device on the supply it feeds
iref_dut irefd 0 20u
xiref_diode irefd irefd vddr vddr sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
xiref_out iref irefd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
iref_load irefl_d 0 20u
xirefl_diode irefl_d irefl_d vddl vddl sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
xirefl_out irefl irefl_d vddl vddl sg13_lv_pmos w=4u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u

* 50 ohm source through the board's coupling capacitor
rsource emf src 50
cinput src in 1n

* next cell through on-chip MIM, termination open, always awake at code 4
* Two 70 um squares make 14.7 pF at typical, since one MIM may not exceed 5625 um2. The bottom
* plate faces out, so that its substrate capacitance loads the follower and not the next cell.
xcoutput_a inl out cap_cmim w=70u l=70u
xcoutput_b inl out cap_cmim w=70u l=70u
xload inl terml outl irefl vddl vddl 0 0 vddl vddl okl vddl 0 sibtau
