* charge sharing: output switches of both sides and the output reset

.subckt share t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n outp outn ph14 ph15 vdd vss

* phase drivers
xdrvs ph15 phis phibs vdd vss driver k=8.2
xdrvr ph14 phir phibr vdd vss driver k=1

* one output bootstrap per side, referenced to its output node; k=8.2 matches the summed switch
* width, and Cb of 140 fF (21 fF for the reset) gives a boost of 0.75 at 0.9 V
xbsp outp gatep bodyp phis phibs vdd vss bootstrap k=8.2 cb=140
xbsn outn gaten bodyn phis phibs vdd vss bootstrap k=8.2 cb=140

* output switches, positive side, sized with their taps
xo0p t0p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p t1p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xo2p t2p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xo3p t3p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
xo4p t4p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1
xo5p t5p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4
xo6p t6p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
xo7p t7p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo8p t8p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
xo9p t9p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4
xo10p t10p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1
xo11p t11p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
xo12p t12p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xo13p t13p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xo14p t14p gatep outp bodyp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output switches, negative side, sized with their taps
xo0n t0n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1n t1n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xo2n t2n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xo3n t3n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
xo4n t4n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1
xo5n t5n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4
xo6n t6n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
xo7n t7n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo8n t8n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
xo9n t9n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4
xo10n t10n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1
xo11n t11n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
xo12n t12n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xo13n t13n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xo14n t14n gaten outn bodyn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output reset, bootstrapped from outn because a plain switch has no drive at 0.9 V and 1.62 V
xbsr outn gater bodyr phir phibr vdd vss bootstrap k=1 cb=21
xrst outp gater outn bodyr sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends share
