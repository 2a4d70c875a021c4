* bias_gen: the slice's bias, mirrored from the one reference current iref
* ports : iref    input: 20 uA sunk from vdd by the chip's bias (a bench current
*                 source); the node sits at one diode Vgs, 0.32..0.35 V
*         vbn     output: gate bias of every CTLE tail (NMOS, nfin = 4 x tail/iref),
*                 0.324 (ff) < 0.337 (tt) < 0.347 V (ss); DC only, no load current
*         vdd vss 0.665..0.735 V (vdd is not used by this cell; kept for the block
*                 table's port order)
* topology: Nref, diode-connected, takes iref; vbn is its gate voltage through the
*         low-pass Rflt / Cflt, shared by the eight tails of the two ctle_stage.
* sizes : Nref nmos_lvt nfin=4: 5 uA a fin, the current density of the tails
*           (lvt, 20 fins for 100 uA, 60 fins for 300 uA); the tails sit at Vds
*           0.21..0.33 V against the diode's 0.34 V and carry 93..98 uA and
*           279..293 uA over the corners (ctle_ac deck, operating points at ss,
*           tt, ff).
*         Rflt 20k, Cflt 1 pF: an 8 MHz low-pass between the reference and the
*           tails' gates, so that what the tails' gate-drain overlap couples onto
*           vbn from the signal is filtered; no DC current flows in Rflt.
.subckt bias_gen iref vbn vdd vss
Nref iref iref vss vss nmos_lvt l=20n nfin=4
Rflt iref vbn {20k*rscale}
Cflt vbn vss {1p*cscale}
.ends bias_gen
