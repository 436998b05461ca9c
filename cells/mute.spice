.subckt mute VDD VSS MUTE Z OUT VMID

* LOGIC DECODE
XMIP MUTEB MUTE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.5, since minimum length leaks nanoamps at fast and 70 C
XMIN MUTEB MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
XMBP MUTEON MUTEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMIP
XMBN MUTEON MUTEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* MAKE BEFORE BREAK
* Two cross-coupled NORs keep GO and GM from being high together, so Z is never left open. The switch
* that closes always leads, and the OUT switch then turns on while VMID still holds Z, which keeps
* the charge it draws off OUT.
XMOU GOM MUTEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, upper
XMOL GO GM GOM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, lower
XMOA GO MUTEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMOB GO GM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMMU GMM MUTEON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, upper
XMML GM GO GMM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, lower
XMMA GM MUTEON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMMB GM GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMDP GOB GO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy gate drive
XMDN GOB GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* SWITCHES
* pfets in a well of their own tied to Z keep their gate drive at 1.62 V. An nfet there sits near
* threshold at ss and 0 C, and its Mohm on-resistance cost 10% of the gain against Z's 20 Mohm.
XMSO OUT GO Z Z sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 kohm at ss and 0 C, 0.2% of the gain; wider puts more charge on OUT
XMSM VMID GM Z Z sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, since its charge lands on OUT when it opens
XMSD OUT GOB OUT Z sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, half of XMSO

* WIRE LOADS (estimate, delete once drawn)
CWMUTEB MUTEB VSS 2f
CWMUTEON MUTEON VSS 2f
CWGOM GOM VSS 0.5f
CWGMM GMM VSS 0.5f
CWGO GO VSS 2f
CWGM GM VSS 2f
CWGOB GOB VSS 1f
.ends mute
