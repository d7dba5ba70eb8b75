* Tri-state phase detector behavioural model
.subckt pfd_model vddl vss ref fb up upb dn dnb
+ tau=10p gain=3 vclock=0.05 delay=0.135n rout=500 cout=10f cin=3f

* Weight the clocks
cref ref vss {cin}
cfb fb vss {cin}
bref refw vss v = 0.5 + 0.5*tanh((v(ref) - v(vddl)/2)/{vclock})
bfb fbw vss v = 0.5 + 0.5*tanh((v(fb) - v(vddl)/2)/{vclock})

* Delay the reset through three thresholded stages
band andt vss v = (0.5 + 0.5*v(upslave))*(0.5 + 0.5*v(dnslave))
rand andt reset1 {delay/1p}
cand reset1 vss 1p
bdelay2 delay2t vss v = 0.5 + 0.5*tanh((v(reset1)-0.5)/0.05)
rdelay2 delay2t reset2 {delay/1p}
cdelay2 reset2 vss 1p
bdelay3 delay3t vss v = 0.5 + 0.5*tanh((v(reset2)-0.5)/0.05)
rdelay3 delay3t reset3 {delay/1p}
cdelay3 reset3 vss 1p
breset reset vss v = 0.5 + 0.5*tanh((v(reset3)-0.5)/0.05)

* Set UP on the reference edge; D is high
bupmaster upmastert vss v = (1-v(reset))*((1-v(refw))*tanh({gain}) + v(refw)*tanh({gain}*v(upmaster))) - v(reset)
bupslave upslavet vss v = (1-v(reset))*(v(refw)*tanh({gain}*v(upmaster)) + (1-v(refw))*tanh({gain}*v(upslave))) - v(reset)
rupmaster upmastert upmaster {tau/1p}
rupslave upslavet upslave {tau/1p}
cupmaster upmaster vss 1p
cupslave upslave vss 1p

* Set DN on the feedback edge
bdnmaster dnmastert vss v = (1-v(reset))*((1-v(fbw))*tanh({gain}) + v(fbw)*tanh({gain}*v(dnmaster))) - v(reset)
bdnslave dnslavet vss v = (1-v(reset))*(v(fbw)*tanh({gain}*v(dnmaster)) + (1-v(fbw))*tanh({gain}*v(dnslave))) - v(reset)
rdnmaster dnmastert dnmaster {tau/1p}
rdnslave dnslavet dnslave {tau/1p}
cdnmaster dnmaster vss 1p
cdnslave dnslave vss 1p
.ic v(upmaster)=1 v(upslave)=-1 v(dnmaster)=1 v(dnslave)=-1 v(reset1)=0 v(reset2)=0 v(reset3)=0

* Drive both polarities
bup upi vss v = v(vddl)*(0.5 + 0.5*v(upslave))
bupb upbi vss v = v(vddl)*(0.5 - 0.5*v(upslave))
bdn dni vss v = v(vddl)*(0.5 + 0.5*v(dnslave))
bdnb dnbi vss v = v(vddl)*(0.5 - 0.5*v(dnslave))
rup upi up {rout}
rupb upbi upb {rout}
rdn dni dn {rout}
rdnb dnbi dnb {rout}
cup up vss {cout}
cupb upb vss {cout}
cdn dn vss {cout}
cdnb dnb vss {cout}
.ends pfd_model
