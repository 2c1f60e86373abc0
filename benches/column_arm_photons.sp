kiln-gate column: the two patterns with their hits inside the arming pulse, logic co-simulated
.include column_body.sp
.include ../tests/cases/column_stimulus_arm_photons.sp
.end
