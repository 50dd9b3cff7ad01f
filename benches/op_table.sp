* signal path operating points at three inputs

.include spice/follower_amp.spice
.include spice/follower.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 10meg
cref vdd ibias 0.5p

* input behind the source resistance
vsrc source 0 dc {vdd/2}
rsrc source in 10k

xdut in out ibias vdd 0 follower
cload out 0 2p

.control
set num_threads=1
save in out

* signal path devices, their names and paths below xdut.xamp
set names = (
+ mn1 mn2 mp1 mp2 mtailn mtailp mswitchn mswitchp
+ msrc1 msrc2 mcp1 mcp2 mcn1 mcn2 mm1 mm2
+ mflp1 mfln1 mabp mabn mo1 mo2
+ )
set paths = (
+ xinput.xmn1.msky130_fd_pr__nfet_01v8_lvt xinput.xmn2.msky130_fd_pr__nfet_01v8_lvt
+ xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt
+ xinput.xmtailn.msky130_fd_pr__nfet_01v8 xinput.xmtailp.msky130_fd_pr__pfet_01v8
+ xinput.xmswitchn.msky130_fd_pr__nfet_01v8 xinput.xmswitchp.msky130_fd_pr__pfet_01v8
+ xsumming.xmsrc1.msky130_fd_pr__pfet_01v8 xsumming.xmsrc2.msky130_fd_pr__pfet_01v8
+ xsumming.xmcp1.msky130_fd_pr__pfet_01v8 xsumming.xmcp2.msky130_fd_pr__pfet_01v8
+ xsumming.xmcn1.msky130_fd_pr__nfet_01v8 xsumming.xmcn2.msky130_fd_pr__nfet_01v8
+ xsumming.xmm1.msky130_fd_pr__nfet_01v8 xsumming.xmm2.msky130_fd_pr__nfet_01v8
+ xsumming.xmflp1.msky130_fd_pr__pfet_01v8_lvt xsumming.xmfln1.msky130_fd_pr__nfet_01v8_lvt
+ xsumming.xmabp.msky130_fd_pr__pfet_01v8_lvt xsumming.xmabn.msky130_fd_pr__nfet_01v8_lvt
+ xoutput.xmo1.msky130_fd_pr__pfet_01v8_lvt xoutput.xmo2.msky130_fd_pr__nfet_01v8_lvt
+ )
let count = 22

* inputs at 0.1 V, mid-rail and VDD-0.1 V
set places = ( low mid high )
let supply = @vdd[dc]

let j = 1
while j <= 3
  set place = $places[$&j]
  let level = 0.1*(j eq 1) + supply/2*(j eq 2) + (supply - 0.1)*(j eq 3)
  alter vsrc dc = $&level
  op

  * Leave the op plot at once, so that the counters below are not
  * shadowed by new vectors of the same name. Device probes still read
  * the last operating point.
  setplot const
  let k = 1
  while k <= count
    set name = $names[$&k]
    set path = $paths[$&k]

    * Take |Vds| because a device that conducts backwards swaps drain and
    * source, and vdsat then belongs to the swapped device.
    let id_ua = 1e6*abs(@m.xdut.xamp.{$path}[id])
    let margin_mv = 1000*(abs(@m.xdut.xamp.{$path}[vds]) - @m.xdut.xamp.{$path}[vdsat])
    echo "{$name}_{$place}_id_ua = $&id_ua"
    echo "{$name}_{$place}_margin_mv = $&margin_mv"

    * Give the input pairs' transconductance too, the first four names
    if k <= 4
      let gm_us = 1e6*@m.xdut.xamp.{$path}[gm]
      echo "{$name}_{$place}_gm_us = $&gm_us"
    end
    let k = k + 1
  end
  let j = j + 1
end
.endc

.end
