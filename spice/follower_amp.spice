* follower amplifier core

.subckt follower_amp inp inn out ibias vdd vss

* bias, input pairs, summing stage and output
xbias ibias tailn tailp switchn switchp cascn cascp srcp floatn floatp vdd vss follower_bias
xinput inp inn tailn tailp switchn switchp dn1 dn2 dp1 dp2 vdd vss follower_input
xsumming dn1 dn2 dp1 dp2 srcp cascn cascp floatn floatp gp gn vdd vss follower_summing
xoutput gp gn out vdd vss follower_output

.ends
