* unity-gain follower

.subckt follower in out ibias vdd vss

* close the loop at inn
xamp in out out ibias vdd vss follower_amp

.ends
