* krisetdac resistor unit: 32 matched res_high_po units of the load, ladder and divider

* Each unit is its own instance, because copies made with m share one mismatch draw.
* 0.1 V across each, about 17 uA. The relative mismatch does not depend on the level.
xunit0 top0 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit0 top0 0 0.1
xunit1 top1 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit1 top1 0 0.1
xunit2 top2 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit2 top2 0 0.1
xunit3 top3 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit3 top3 0 0.1
xunit4 top4 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit4 top4 0 0.1
xunit5 top5 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit5 top5 0 0.1
xunit6 top6 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit6 top6 0 0.1
xunit7 top7 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit7 top7 0 0.1
xunit8 top8 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit8 top8 0 0.1
xunit9 top9 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit9 top9 0 0.1
xunit10 top10 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit10 top10 0 0.1
xunit11 top11 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit11 top11 0 0.1
xunit12 top12 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit12 top12 0 0.1
xunit13 top13 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit13 top13 0 0.1
xunit14 top14 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit14 top14 0 0.1
xunit15 top15 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit15 top15 0 0.1
xunit16 top16 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit16 top16 0 0.1
xunit17 top17 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit17 top17 0 0.1
xunit18 top18 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit18 top18 0 0.1
xunit19 top19 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit19 top19 0 0.1
xunit20 top20 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit20 top20 0 0.1
xunit21 top21 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit21 top21 0 0.1
xunit22 top22 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit22 top22 0 0.1
xunit23 top23 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit23 top23 0 0.1
xunit24 top24 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit24 top24 0 0.1
xunit25 top25 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit25 top25 0 0.1
xunit26 top26 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit26 top26 0 0.1
xunit27 top27 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit27 top27 0 0.1
xunit28 top28 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit28 top28 0 0.1
xunit29 top29 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit29 top29 0 0.1
xunit30 top30 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit30 top30 0 0.1
xunit31 top31 0 0 sky130_fd_pr__res_high_po w=2.85 l=51.42
vunit31 top31 0 0.1

.control
op
wrdata resistor_unit.txt i(vunit0) i(vunit1) i(vunit2) i(vunit3) i(vunit4) i(vunit5) i(vunit6) i(vunit7) i(vunit8) i(vunit9) i(vunit10) i(vunit11) i(vunit12) i(vunit13) i(vunit14) i(vunit15) i(vunit16) i(vunit17) i(vunit18) i(vunit19) i(vunit20) i(vunit21) i(vunit22) i(vunit23) i(vunit24) i(vunit25) i(vunit26) i(vunit27) i(vunit28) i(vunit29) i(vunit30) i(vunit31)
.endc
.end
