"""device/: Sakurai–Newton nth-power-law MOSFET models fitted to ngspice sweeps."""
