* wispflash trim_margins: calibration with mismatch, then decisions 1 to 4 mV either side of each tap

.include trim_decisions.spice
.include trim_margins_stimulus.spice
.end
