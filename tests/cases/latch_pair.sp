* latch_pair: two cross-coupled inverters (ASAP7 lvt, nfin=1), a symmetric bistable, for the
* known-answer test of the DC run's latch ties (tests/test_lanepick_start.py); its supply
* behind 100 ohm so that the DC run has something to solve
.subckt latch_pair vdd vss
Nan a b vss vss nmos_lvt l=20n nfin=1
Nap a b vdd vdd pmos_lvt l=20n nfin=1
Nbn b a vss vss nmos_lvt l=20n nfin=1
Nbp b a vdd vdd pmos_lvt l=20n nfin=1
.ends latch_pair
Vs vs 0 0.7
Rs vs vdd 100
Xp vdd 0 latch_pair
