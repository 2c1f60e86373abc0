kiln-gate column: two eight-row patterns captured and read, logic co-simulated
.include column_body.sp
.include ../tests/cases/column_stimulus.sp
.end
