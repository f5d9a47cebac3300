meas tran g1 trig v(a) val={vmid} rise=1 targ v(x1.{gnet}) val={vmid} cross=1
meas tran g2 trig v(a) val={vmid} fall=1 targ v(x1.{gnet}) val={vmid} cross=2
meas tran gs1 trig v(x1.{gnet}) val={g1_a} {g1_e}=1 targ v(x1.{gnet}) val={g1_b} {g1_e}=1
meas tran gs2 trig v(x1.{gnet}) val={g2_a} {g2_e}=1 targ v(x1.{gnet}) val={g2_b} {g2_e}=1
echo "INT {k} $&g1 $&g2 $&gs1 $&gs2"
{levels}
