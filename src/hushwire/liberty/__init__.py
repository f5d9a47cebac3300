"""liberty/: NLDM Liberty characterisation from ngspice, and reading Liberty headers."""
