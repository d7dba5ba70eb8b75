* CML divide-by-2 behavioural model
.subckt div2_model vdda vss ckp ckn qp qn vbn
+ swing=0.4 tau=8p gain=3 vclock=0.05 rout=400 cout=10f supply=2e-3

* Weight the clock, 1 while ckp is high
bclock clock vss v = 0.5 + 0.5*tanh((v(ckp)-v(ckn))/{vclock})

* Track the inverted slave in the master while the clock is low
bmaster mastert vss v = (1-v(clock))*tanh(-{gain}*v(slave)) + v(clock)*tanh({gain}*v(master))
rmaster mastert master {tau/1p}
cmaster master vss 1p

* Track the master in the slave while the clock is high
bslave slavet vss v = v(clock)*tanh({gain}*v(master)) + (1-v(clock))*tanh({gain}*v(slave))
rslave slavet slave {tau/1p}
cslave slave vss 1p
.ic v(master)=1 v(slave)=1

* Drive the outputs
bqp qpi vss v = v(vdda) - {swing/2} + {swing/2}*v(slave)
bqn qni vss v = v(vdda) - {swing/2} - {swing/2}*v(slave)
rqp qpi qp {rout}
rqn qni qn {rout}
cqp qp vss {cout}
cqn qn vss {cout}
bsupply vdda vss i = {supply}
.ends div2_model
