derivedphaseclock oscillator bench at the temperature ends
.include benches/vco_fixture.spice

* mid-range runs of the sweep also measured over the drift window
.control
set drift_window
.endc

.include benches/vco_sweep.spice
.include benches/vco_drift.spice
.end
