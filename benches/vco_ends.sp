derivedphaseclock oscillator bench at the temperature ends
.include benches/vco_fixture.spice
.include benches/vco_sweep.spice
.include benches/vco_drift.spice
.end
