* Envelope detector

.subckt detector rf_out vdet vdet_ref vb_det vb_sink vdd vss

* Tap the output
xctap rf_out g_rf sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, about 1.6 kohm across the 50 ohm port, passes 0.73 to the gate

* Bias both follower gates
xrf vb_det g_rf vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kohm, 2.5 ns with the gate node at tt
xrr vb_det g_ref vss sky130_fd_pr__res_high_po w=0.35 l=49 $ matches xrf
xcref g_ref vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ copies xctap so that noise on vb_det reaches both gates alike

* Follow and hold the peaks
xmf vdd g_rf vdet vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 30 uA for a strong square-law term and a small gate
xchf vdet vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 3 ns with the follower at idle and 9 mV ripple at 6 dBm
xmsf vdet vb_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4 unit fingers of 4 um, Vdsat near 0.12 V at 30 uA

* Copy the follower without RF
xmr vdd g_ref vdet_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmf
xchr vdet_ref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ matches xchf
xmsr vdet_ref vb_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matches xmsf

* Load the gates with wiring
cwrf g_rf vss 5f $ wire estimate
cwref g_ref vss 5f $ wire estimate

.ends detector
