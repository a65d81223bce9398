Sibtau model bench, operating point for the nodesets

.include @HEADER@
.include @NETLIST@
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @ROOT@/spice/sibtau.spice
.include @CELL@

.control
set num_threads=1
op
wrnodev operating.ic
.endc
.end
