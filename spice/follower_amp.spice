* follower amplifier core

.subckt follower_amp inp inn out ibias vdd vss

* bias, input pairs, summing stage and output
xbias ibias tailn tailp switchn switchp cascn cascp srcp floatn floatp vdd vss follower_bias
xinput inp inn tailn tailp switchn switchp dn1 dn2 dp1 dp2 vdd vss follower_input
xsumming dn1 dn2 dp1 dp2 srcp cascn cascp floatn floatp gp gn vdd vss follower_summing
xoutput gp gn out vdd vss follower_output

* estimated wire loads
* Each inner net gets a route estimate of about 0.1 fF/um of metal to the
* substrate. These come out once the core is drawn and extracted.
cw_tailn tailn vss 20f
cw_tailp tailp vss 20f
cw_switchn switchn vss 15f
cw_switchp switchp vss 15f
cw_cascn cascn vss 25f
cw_cascp cascp vss 25f
cw_srcp srcp vss 20f
cw_floatn floatn vss 20f
cw_floatp floatp vss 20f
cw_dn1 dn1 vss 15f
cw_dn2 dn2 vss 15f
cw_dp1 dp1 vss 15f
cw_dp2 dp2 vss 15f
cw_gp gp vss 20f
cw_gn gn vss 20f

.ends
