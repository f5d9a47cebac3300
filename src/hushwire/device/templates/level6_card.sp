* hushwire nth-power fit -> ngspice MOS6 (Sakurai-Newton): {device} {corner} {temp} C W={w} L={l} um; simulate at {temp} C only (tnom = {temp}) {note}
.model {name} {mostype} level=6 vto={vto} kc={kc} nc={nc} kv={kv} nv={nv} lambda={lam} gamma=0 gamma1=0 sigma=0 ld=0 tnom={temp}
