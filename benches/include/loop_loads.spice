* next-stage mirror on every output, behind an ammeter

vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
vm3 iout3 load3 0
vm4 iout4 load4 0
vm5 iout5 load5 0
vm6 iout6 load6 0
vm7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
