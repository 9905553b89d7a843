* core_startup: the startup bench on the drawn core, with bias, ladder and buffer as schematics
.include spice/vco_bias.spice
.include spice/vco_band_ladder.spice
.include spice/vco_buffer.spice
.include benches/startup.sp
.end
