* A cell file with no subcircuits
.param nokit=1
