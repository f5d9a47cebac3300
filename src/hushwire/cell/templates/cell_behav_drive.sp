* gate mode 'drive': the pre-driver as a current into the gate node g. v(ip) = the current the
* 'wave' gate waveform vgt feeds into the gate charge Qg at the table's load (A, per case by
* alter @ipre[pwl]); it is cut back in proportion to the pre-driver's remaining voltage
* (rail - v(g)) / (rail - v(gref)) when the gate runs ahead of the table (the pre-driver's
* linear region near the rail) and kept when it lags (saturation); the rail follows the
* current's sign. Vgt through 1 Mohm only sets the rest levels.
Vgt gref 0 pwl(0 {g0} 1 {g0})
Rgt g gref 1e6
Ipre 0 ip pwl(0 0 1 0)
Rip ip 0 1
Bpre 0 g I = v(ip) * min(1, max(0, (v(ip) >= 0) * ({vdd} - v(g)) + (v(ip) < 0) * v(g))
+ / max(0.05, (v(ip) >= 0) * ({vdd} - v(gref)) + (v(ip) < 0) * v(gref)))
