rc step with measures
vin in 0 pulse(0 1.2 1n 30p 30p 2n 4n)
r1 in out 1k
c1 out 0 10f
.tran 1p 5n
.meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
.meas tran vpeak max v(out)
.end
