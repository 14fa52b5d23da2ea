gm/ID sweep, sky130 core fets
* ----------------------------------------------------------------------------
* sweep.sp    gm/ID sweep of the four core fets
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================

vvdd  vdd   0     1.2
vmid  mid   0     0.6
vvgs  gn    0     0

* pfet gates follow vdd - vgs, so one source sweeps both polarities
egp   gp    vdd   gn    0     -1

* ============================================================================
* Sweep devices, W = 5 um
* ============================================================================

xnfet_01v8_l0p35      mid gn 0   0   sky130_fd_pr__nfet_01v8      w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_l0p5       mid gn 0   0   sky130_fd_pr__nfet_01v8      w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_l1         mid gn 0   0   sky130_fd_pr__nfet_01v8      w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_l2         mid gn 0   0   sky130_fd_pr__nfet_01v8      w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_l4         mid gn 0   0   sky130_fd_pr__nfet_01v8      w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

xnfet_01v8_lvt_l0p35  mid gn 0   0   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_lvt_l0p5   mid gn 0   0   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_lvt_l1     mid gn 0   0   sky130_fd_pr__nfet_01v8_lvt  w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_lvt_l2     mid gn 0   0   sky130_fd_pr__nfet_01v8_lvt  w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfet_01v8_lvt_l4     mid gn 0   0   sky130_fd_pr__nfet_01v8_lvt  w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

xpfet_01v8_l0p35      mid gp vdd vdd sky130_fd_pr__pfet_01v8      w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_l0p5       mid gp vdd vdd sky130_fd_pr__pfet_01v8      w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_l1         mid gp vdd vdd sky130_fd_pr__pfet_01v8      w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_l2         mid gp vdd vdd sky130_fd_pr__pfet_01v8      w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_l4         mid gp vdd vdd sky130_fd_pr__pfet_01v8      w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

xpfet_01v8_lvt_l0p35  mid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_lvt_l0p5   mid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_lvt_l1     mid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_lvt_l2     mid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xpfet_01v8_lvt_l4     mid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

* ============================================================================
* Threshold devices, W/L = 10/2
* ============================================================================

xnfet_01v8_w10        mid gn 0   0   sky130_fd_pr__nfet_01v8      w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58
xnfet_01v8_lvt_w10    mid gn 0   0   sky130_fd_pr__nfet_01v8_lvt  w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58
xpfet_01v8_w10        mid gp vdd vdd sky130_fd_pr__pfet_01v8      w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58
xpfet_01v8_lvt_w10    mid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58

* ============================================================================
* Sweep and dump
* ============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

save v(gn)
foreach model nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
  foreach length 0p35 0p5 1 2 4
    save @m.x{$model}_l{$length}.msky130_fd_pr__{$model}[id]
    save @m.x{$model}_l{$length}.msky130_fd_pr__{$model}[gm]
    save @m.x{$model}_l{$length}.msky130_fd_pr__{$model}[gds]
  end
  save @m.x{$model}_w10.msky130_fd_pr__{$model}[id]
end

dc vvgs 0 1.2 0.01

* wrdata needs the vector names spelled out, so the list is built here
set columns = ( v(gn) )
foreach model nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
  foreach length 0p35 0p5 1 2 4
    foreach quantity id gm gds
      set columns = ( $columns @m.x{$model}_l{$length}.msky130_fd_pr__{$model}[{$quantity}] )
    end
  end
  set columns = ( $columns @m.x{$model}_w10.msky130_fd_pr__{$model}[id] )
end
wrdata sweep.dat $columns
.endc

.end
