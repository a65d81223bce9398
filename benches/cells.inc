* Sibtau cells and the kit's standard cells

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/sibtau_input.spice
.include ../spice/sibtau_bias.spice
.include ../spice/sibtau_core.spice
.include ../spice/sibtau_servo.spice
.include ../spice/sibtau_preset.spice
.include ../spice/sibtau_gain.spice
.include ../spice/sibtau.spice
