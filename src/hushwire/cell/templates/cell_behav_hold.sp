* gate mode 'drive_hold': once the 'wave' table gate vgt has reached a rail (within 1 % of VDD,
* the same level as the stage fit's first-move criterion), the pre-driver is in its linear region
* and holds the gate node g to that rail through its own on-resistance, measured on the
* transistor-level cell (stagefit.predriver_rout): {rlo:.6g} ohm to 0, {rhi:.6g} ohm to VDD
Bhold 0 g I = (v(gref) < {vlo:.6g}) * (0 - v(g)) / {rlo:.6g}
+ + (v(gref) > {vhi:.6g}) * ({vdd} - v(g)) / {rhi:.6g}
