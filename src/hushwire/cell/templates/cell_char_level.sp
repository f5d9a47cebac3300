meas tran w1_{j} when v(x1.{gnet})={v1} cross=1
meas tran w2_{j} when v(x1.{gnet})={v2} cross=2
echo "WAV {k} {j} $&w1_{j} $&w2_{j}"
