* Loop filter behavioural model
.subckt lf_model vctrl vss r1=3.3k c1=90p c2=4p
r1 vctrl zero {r1}
c1 zero vss {c1}
c2 vctrl vss {c2}
.ends lf_model
