* Crusa test buffer

.subckt crusa_testbuf_unit in out fb ena enb vbufp vbufn vdda vssa
XMtail tail vbufp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ tail 40 nA, two fingers of the bias diode
XM1 d1 fb tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=3.2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair, lvt for tail headroom at 1.62 V, large for matching
XM2 n in tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=3.2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair
XM3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long for output resistance
XM4 n d1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMsrc p psd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ control pair current 20 nA into p, matched to the sink at n
XMref nsd vbufp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one copy of the bias sets both ends of the control pair current
XMsd nsd nsd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink mirror diode, large for matching
XMsnk n nsd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink at n, returns the control pair current
XMsn2 psd nsd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the source mirror
XMpsd psd psd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source mirror diode, large for matching
XMcp f vcp p p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ class-AB control, equal to its replica
XMcn p vcn f vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class-AB control, equal to its replica
XMse f ena n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the control pair when off, since its lvt half leaks at ff_hot
XMpr vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica finger of the output PMOS
XMcpr vcp vcp vpr vpr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of the control PMOS, narrow and long so it saturates at ff_hot
XMbp vcp vbufn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack current 20 nA
XMbn vcn vbufp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack current 20 nA
XMcnr vcn vcn vnr vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the control NMOS
XMnr vnr vnr vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica finger of the output NMOS
XMpo out p vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54 $ output source, 1 uA with the control pair balanced
XMno out n vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ output sink, 0.2 uA with the control pair balanced
XMpu p ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: output PMOS gate to vdda
XMnd n enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: output NMOS gate to vssa
XMcpu vcp ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: control PMOS gate to vdda
XMcnd vcn enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: control NMOS gate to vssa
XCm1 out n sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ Miller 1.17 pF, bottom plate on the output
XCm2 out n sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ Miller 1.17 pF
.ends

.subckt crusa_testbuf inp inn tpp tpn en vbufp vbufn vdda vssa
XMenbp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en level-shift inverter, gate only on en
XMenbn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en level-shift inverter
XMenap ena enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable at vdda level
XMenan ena enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable at vdda level
Xbufp inp tpp tpp ena enb vbufp vbufn vdda vssa crusa_testbuf_unit
Xbufn inn tpn tpn ena enb vbufp vbufn vdda vssa crusa_testbuf_unit
.ends
