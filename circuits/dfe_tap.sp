.subckt dfe_tap di_n di_p fb_p fb_n ck c0 c1 c2 c3 c4 vdd vss
* input inverters: gp = not fb_n (the pair's gate on di_p's side), gn = not fb_p
Ngp_n gp fb_n vss vss nmos_lvt l=20n nfin=4
Ngp_p gp fb_n vdd vdd pmos_lvt l=20n nfin=4
Ngn_n gn fb_p vss vss nmos_lvt l=20n nfin=4
Ngn_p gn fb_p vdd vdd pmos_lvt l=20n nfin=4
* bit 0: 1 unit(s)
* its code line's local drivers: cb0 = not c0, cd0 = c0
Nd0a cb0 c0 vdd vdd pmos_lvt l=20n nfin=1
Nd0b cb0 c0 vss vss nmos_lvt l=20n nfin=1
Nd0c cd0 cb0 vdd vdd pmos_lvt l=20n nfin=1
Nd0d cd0 cb0 vss vss nmos_lvt l=20n nfin=1
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp0 di_p cd0 xp0 vss nmos_rvt l=20n nfin=1
Ncn0 di_n cd0 xn0 vss nmos_rvt l=20n nfin=1
Np0 xp0 gp s0 vss nmos_rvt l=20n nfin=1
Nn0 xn0 gn s0 vss nmos_rvt l=20n nfin=1
Nk0 s0 ck e0_0 vss nmos_rvt l=20n nfin=1
Nb0_0 e0_0 cd0 vss vss nmos_lvt l=20n nfin=1
* reset of the nodes between the code switches and the pair while ck is low
Nrp0 xp0 ck vdd vdd pmos_lvt l=20n nfin=1
Nrn0 xn0 ck vdd vdd pmos_lvt l=20n nfin=1
* bit 1: 2 unit(s)
* its code line's local drivers: cb1 = not c1, cd1 = c1
Nd1a cb1 c1 vdd vdd pmos_lvt l=20n nfin=1
Nd1b cb1 c1 vss vss nmos_lvt l=20n nfin=1
Nd1c cd1 cb1 vdd vdd pmos_lvt l=20n nfin=1
Nd1d cd1 cb1 vss vss nmos_lvt l=20n nfin=1
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp1 di_p cd1 xp1 vss nmos_rvt l=20n nfin=2
Ncn1 di_n cd1 xn1 vss nmos_rvt l=20n nfin=2
Np1 xp1 gp s1 vss nmos_rvt l=20n nfin=2
Nn1 xn1 gn s1 vss nmos_rvt l=20n nfin=2
Nk1 s1 ck e1_0 vss nmos_rvt l=20n nfin=2
Nb1_0 e1_0 cd1 vss vss nmos_lvt l=20n nfin=2
* reset of the nodes between the code switches and the pair while ck is low
Nrp1 xp1 ck vdd vdd pmos_lvt l=20n nfin=1
Nrn1 xn1 ck vdd vdd pmos_lvt l=20n nfin=1
* bit 2: 4 unit(s)
* its code line's local drivers: cb2 = not c2, cd2 = c2
Nd2a cb2 c2 vdd vdd pmos_lvt l=20n nfin=1
Nd2b cb2 c2 vss vss nmos_lvt l=20n nfin=1
Nd2c cd2 cb2 vdd vdd pmos_lvt l=20n nfin=2
Nd2d cd2 cb2 vss vss nmos_lvt l=20n nfin=2
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp2 di_p cd2 xp2 vss nmos_rvt l=20n nfin=4
Ncn2 di_n cd2 xn2 vss nmos_rvt l=20n nfin=4
Np2 xp2 gp s2 vss nmos_rvt l=20n nfin=4
Nn2 xn2 gn s2 vss nmos_rvt l=20n nfin=4
Nk2 s2 ck e2_0 vss nmos_rvt l=20n nfin=4
Nb2_0 e2_0 cd2 vss vss nmos_lvt l=20n nfin=4
* reset of the nodes between the code switches and the pair while ck is low
Nrp2 xp2 ck vdd vdd pmos_lvt l=20n nfin=1
Nrn2 xn2 ck vdd vdd pmos_lvt l=20n nfin=1
* bit 3: 8 unit(s)
* its code line's local drivers: cb3 = not c3, cd3 = c3
Nd3a cb3 c3 vdd vdd pmos_lvt l=20n nfin=2
Nd3b cb3 c3 vss vss nmos_lvt l=20n nfin=2
Nd3c cd3 cb3 vdd vdd pmos_lvt l=20n nfin=4
Nd3d cd3 cb3 vss vss nmos_lvt l=20n nfin=4
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp3 di_p cd3 xp3 vss nmos_rvt l=20n nfin=8
Ncn3 di_n cd3 xn3 vss nmos_rvt l=20n nfin=8
Np3 xp3 gp s3 vss nmos_rvt l=20n nfin=8
Nn3 xn3 gn s3 vss nmos_rvt l=20n nfin=8
Nk3 s3 ck e3_0 vss nmos_rvt l=20n nfin=8
Nb3_0 e3_0 cd3 vss vss nmos_lvt l=20n nfin=8
* reset of the nodes between the code switches and the pair while ck is low
Nrp3 xp3 ck vdd vdd pmos_lvt l=20n nfin=2
Nrn3 xn3 ck vdd vdd pmos_lvt l=20n nfin=2
* bit 4: 16 unit(s)
* its code line's local drivers: cb4 = not c4, cd4 = c4
Nd4a cb4 c4 vdd vdd pmos_lvt l=20n nfin=3
Nd4b cb4 c4 vss vss nmos_lvt l=20n nfin=3
Nd4c cd4 cb4 vdd vdd pmos_lvt l=20n nfin=8
Nd4d cd4 cb4 vss vss nmos_lvt l=20n nfin=8
* code switches (one a side), the pair, the clocked tail and the code devices below it
Ncp4 di_p cd4 xp4 vss nmos_rvt l=20n nfin=16
Ncn4 di_n cd4 xn4 vss nmos_rvt l=20n nfin=16
Np4 xp4 gp s4 vss nmos_rvt l=20n nfin=16
Nn4 xn4 gn s4 vss nmos_rvt l=20n nfin=16
Nk4 s4 ck e4_0 vss nmos_rvt l=20n nfin=16
Nb4_0 e4_0 cd4 vss vss nmos_lvt l=20n nfin=16
* reset of the nodes between the code switches and the pair while ck is low
Nrp4 xp4 ck vdd vdd pmos_lvt l=20n nfin=4
Nrn4 xn4 ck vdd vdd pmos_lvt l=20n nfin=4
* wire loads: a bit's nets are 2^k unit cells' nets, each unit's cwire
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_cb0 cb0 vss {cwire}
Cw_cd0 cd0 vss {cwire}
Cw_xp0 xp0 vss {1*cwire}
Cw_xn0 xn0 vss {1*cwire}
Cw_s0 s0 vss {1*cwire}
Cw_e0_0 e0_0 vss {1*cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cd1 cd1 vss {cwire}
Cw_xp1 xp1 vss {2*cwire}
Cw_xn1 xn1 vss {2*cwire}
Cw_s1 s1 vss {2*cwire}
Cw_e1_0 e1_0 vss {2*cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cd2 cd2 vss {cwire}
Cw_xp2 xp2 vss {4*cwire}
Cw_xn2 xn2 vss {4*cwire}
Cw_s2 s2 vss {4*cwire}
Cw_e2_0 e2_0 vss {4*cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cd3 cd3 vss {cwire}
Cw_xp3 xp3 vss {8*cwire}
Cw_xn3 xn3 vss {8*cwire}
Cw_s3 s3 vss {8*cwire}
Cw_e3_0 e3_0 vss {8*cwire}
Cw_cb4 cb4 vss {cwire}
Cw_cd4 cd4 vss {cwire}
Cw_xp4 xp4 vss {16*cwire}
Cw_xn4 xn4 vss {16*cwire}
Cw_s4 s4 vss {16*cwire}
Cw_e4_0 e4_0 vss {16*cwire}
.ends dfe_tap
