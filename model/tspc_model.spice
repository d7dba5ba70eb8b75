* Divide-by-6/7/8 counter behavioural model
.subckt tspc_model vddl vss clk m0 m1 out
+ tau=15p gain=3 vclock=0.05 rout=500 cout=10f cin=3f

* Weight the clock and the ratio bits
cclk clk vss {cin}
bclock clock vss v = 0.5 + 0.5*tanh((v(clk) - v(vddl)/2)/{vclock})
bseven seven vss v = 0.5 + 0.5*tanh((v(m0) - v(vddl)/2)/{vclock})
beight eight vss v = 0.5 + 0.5*tanh((v(m1) - v(vddl)/2)/{vclock})

* Count bits of the slaves, 0 to 1
bbit0 bit0 vss v = 0.5 + 0.5*v(slave0)
bbit1 bit1 vss v = 0.5 + 0.5*v(slave1)
bbit2 bit2 vss v = 0.5 + 0.5*v(slave2)

* Wrap after 5 (ratio 6) or 6 (ratio 7); ratio 8 wraps by itself
bwrap wrap vss v = (1-v(seven))*(1-v(eight))*v(bit2)*(1-v(bit1))*v(bit0)
+ + v(seven)*v(bit2)*v(bit1)*(1-v(bit0))

* Form the next count
bnext0 next0 vss v = (1-v(wrap))*(1-v(bit0))
bnext1 next1 vss v = (1-v(wrap))*(v(bit1) + v(bit0) - 2*v(bit1)*v(bit0))
bnext2 next2 vss v = (1-v(wrap))*(v(bit2) + v(bit1)*v(bit0) - 2*v(bit2)*v(bit1)*v(bit0))

* Load the next count into the masters while the clock is low
bmaster0 master0t vss v = (1-v(clock))*tanh({gain}*(2*v(next0)-1)) + v(clock)*tanh({gain}*v(master0))
bmaster1 master1t vss v = (1-v(clock))*tanh({gain}*(2*v(next1)-1)) + v(clock)*tanh({gain}*v(master1))
bmaster2 master2t vss v = (1-v(clock))*tanh({gain}*(2*v(next2)-1)) + v(clock)*tanh({gain}*v(master2))
rmaster0 master0t master0 {tau/1p}
rmaster1 master1t master1 {tau/1p}
rmaster2 master2t master2 {tau/1p}
cmaster0 master0 vss 1p
cmaster1 master1 vss 1p
cmaster2 master2 vss 1p

* Pass the masters to the slaves while the clock is high
bslave0 slave0t vss v = v(clock)*tanh({gain}*v(master0)) + (1-v(clock))*tanh({gain}*v(slave0))
bslave1 slave1t vss v = v(clock)*tanh({gain}*v(master1)) + (1-v(clock))*tanh({gain}*v(slave1))
bslave2 slave2t vss v = v(clock)*tanh({gain}*v(master2)) + (1-v(clock))*tanh({gain}*v(slave2))
rslave0 slave0t slave0 {tau/1p}
rslave1 slave1t slave1 {tau/1p}
rslave2 slave2t slave2 {tau/1p}
cslave0 slave0 vss 1p
cslave1 slave1 vss 1p
cslave2 slave2 vss 1p
.ic v(master0)=-1 v(master1)=-1 v(master2)=-1 v(slave0)=-1 v(slave1)=-1 v(slave2)=-1

* Drive the top bit, which rises once a count cycle
bout outi vss v = v(vddl)*v(bit2)
rout outi out {rout}
cout out vss {cout}
.ends tspc_model
