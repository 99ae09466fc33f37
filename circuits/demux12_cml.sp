* demux12_cml: CML 1:2 of three coupled stages
.subckt demux12_cml dp dn ckp ckn qep qen qop qon ncml vdd vss size=1 holdfins=8

* Sample on both clock edges
X1 dp dn dp dn evenmasterp evenmastern oddmasterp oddmastern ckp ckn ncml vdd vss cl_pair size={size} holdfins={holdfins}

* Pass the odd bit, delay the even bit
X2 oddmasterp oddmastern evenmasterp evenmastern qop qon evenslavep evenslaven ckp ckn ncml vdd vss cl_pair size={size} holdfins={holdfins}

* Release the even bit with the odd one
X3 evenslavep evenslaven qep qen ckp ckn ncml vdd vss cl_pair_dummy size={size} holdfins={holdfins}
.ends demux12_cml
