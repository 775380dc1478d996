* wispflash trim_mismatch: calibration with mismatch, then decisions 4 mV either side of each tap

.include trim_decisions.spice
.include trim_mismatch_stimulus.spice
.end
