* whole front end with its system around it (benches/include/system.sp)
.include spice/daesense_bias.sp
.include spice/daesense_ota.sp
.include spice/daesense_clamp.sp
.include spice/daesense_column.sp
.include spice/daesense_reference.sp
.include spice/daesense_mirror.sp
.include spice/daesense_integrator.sp
.include spice/daesense_comparator.sp
.include spice/daesense_drivers.sp
.include spice/daesense_logic.sp
.include spice/daesense_core.sp
.include spice/daesense.sp
.include benches/include/system.sp
