* LISTRA stagger chain
.subckt listra_stagger in tap0 tap1 tap2 tap3 vctrl vdda vss

* own replica leg
* The PMOS starvers take vbps from this leg rather than the line's vbp,
* so the chain's switching does not reach the loop's bias. At half the
* starvers' size the leg mirrors the same current into both halves.
XREPN vbps vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREPP vbps vbps vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 200 fF holds vbps while twelve pairs switch
XREPC vbps vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Every pair is two starved inverters with the line element's starvers
* (4/0.5 and 8/0.5) and differs from the others only in its MOS load:
* 1.02/0.3 a node for slow pairs, 0.535/0.3 for fast ones. At tt and
* vctrl = 0.874 V, the line's lock, a slow pair takes 250 ps and a
* fast one 190 ps.

* tap 0: 0 slow and 3 fast pairs
XT0P1APS t0p1a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT0P1APW t0p1m in t0p1a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT0P1ANW t0p1m in t0p1a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P1ANS t0p1a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0P1LAN vss t0p1m vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P1LAP vdda t0p1m vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P1BPS t0p1b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT0P1BPW t0p1 t0p1m t0p1b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT0P1BNW t0p1 t0p1m t0p1b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P1BNS t0p1b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0P1LBN vss t0p1 vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P1LBP vdda t0p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P2APS t0p2a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT0P2APW t0p2m t0p1 t0p2a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT0P2ANW t0p2m t0p1 t0p2a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P2ANS t0p2a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0P2LAN vss t0p2m vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P2LAP vdda t0p2m vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P2BPS t0p2b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT0P2BPW t0p2 t0p2m t0p2b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT0P2BNW t0p2 t0p2m t0p2b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P2BNS t0p2b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0P2LBN vss t0p2 vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P2LBP vdda t0p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P3APS t0p3a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT0P3APW t0p3m t0p2 t0p3a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT0P3ANW t0p3m t0p2 t0p3a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P3ANS t0p3a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0P3LAN vss t0p3m vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P3LAP vdda t0p3m vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P3BPS t0p3b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT0P3BPW t0e t0p3m t0p3b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT0P3BNW t0e t0p3m t0p3b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P3BNS t0p3b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0P3LBN vss t0e vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT0P3LBP vdda t0e vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65

* tap 1: 1 slow and 2 fast pairs
XT1P1APS t1p1a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P1APW t1p1m in t1p1a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1P1ANW t1p1m in t1p1a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P1ANS t1p1a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1P1LAN vss t1p1m vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT1P1LAP vdda t1p1m vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT1P1BPS t1p1b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P1BPW t1p1 t1p1m t1p1b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1P1BNW t1p1 t1p1m t1p1b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P1BNS t1p1b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1P1LBN vss t1p1 vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT1P1LBP vdda t1p1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT1P2APS t1p2a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P2APW t1p2m t1p1 t1p2a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1P2ANW t1p2m t1p1 t1p2a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P2ANS t1p2a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1P2LAN vss t1p2m vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P2LAP vdda t1p2m vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P2BPS t1p2b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P2BPW t1p2 t1p2m t1p2b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1P2BNW t1p2 t1p2m t1p2b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P2BNS t1p2b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1P2LBN vss t1p2 vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P2LBP vdda t1p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P3APS t1p3a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P3APW t1p3m t1p2 t1p3a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1P3ANW t1p3m t1p2 t1p3a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P3ANS t1p3a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1P3LAN vss t1p3m vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P3LAP vdda t1p3m vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P3BPS t1p3b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P3BPW t1e t1p3m t1p3b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1P3BNW t1e t1p3m t1p3b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P3BNS t1p3b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1P3LBN vss t1e vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT1P3LBP vdda t1e vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65

* tap 2: 2 slow and 1 fast pairs
XT2P1APS t2p1a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P1APW t2p1m in t2p1a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P1ANW t2p1m in t2p1a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P1ANS t2p1a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P1LAN vss t2p1m vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P1LAP vdda t2p1m vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P1BPS t2p1b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P1BPW t2p1 t2p1m t2p1b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P1BNW t2p1 t2p1m t2p1b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P1BNS t2p1b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P1LBN vss t2p1 vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P1LBP vdda t2p1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P2APS t2p2a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P2APW t2p2m t2p1 t2p2a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P2ANW t2p2m t2p1 t2p2a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P2ANS t2p2a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P2LAN vss t2p2m vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P2LAP vdda t2p2m vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P2BPS t2p2b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P2BPW t2p2 t2p2m t2p2b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P2BNW t2p2 t2p2m t2p2b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P2BNS t2p2b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P2LBN vss t2p2 vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P2LBP vdda t2p2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT2P3APS t2p3a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P3APW t2p3m t2p2 t2p3a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P3ANW t2p3m t2p2 t2p3a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P3ANS t2p3a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P3LAN vss t2p3m vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT2P3LAP vdda t2p3m vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT2P3BPS t2p3b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P3BPW t2e t2p3m t2p3b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P3BNW t2e t2p3m t2p3b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P3BNS t2p3b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P3LBN vss t2e vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65
XT2P3LBP vdda t2e vdda vdda sky130_fd_pr__pfet_01v8 w=0.535 l=0.3 ad=0.155 as=0.155 pd=1.65 ps=1.65

* tap 3: 3 slow and 0 fast pairs
XT3P1APS t3p1a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3P1APW t3p1m in t3p1a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT3P1ANW t3p1m in t3p1a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P1ANS t3p1a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3P1LAN vss t3p1m vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P1LAP vdda t3p1m vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P1BPS t3p1b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3P1BPW t3p1 t3p1m t3p1b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT3P1BNW t3p1 t3p1m t3p1b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P1BNS t3p1b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3P1LBN vss t3p1 vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P1LBP vdda t3p1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P2APS t3p2a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3P2APW t3p2m t3p1 t3p2a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT3P2ANW t3p2m t3p1 t3p2a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P2ANS t3p2a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3P2LAN vss t3p2m vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P2LAP vdda t3p2m vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P2BPS t3p2b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3P2BPW t3p2 t3p2m t3p2b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT3P2BNW t3p2 t3p2m t3p2b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P2BNS t3p2b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3P2LBN vss t3p2 vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P2LBP vdda t3p2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P3APS t3p3a_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3P3APW t3p3m t3p2 t3p3a_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT3P3ANW t3p3m t3p2 t3p3a_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P3ANS t3p3a_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3P3LAN vss t3p3m vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P3LAP vdda t3p3m vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P3BPS t3p3b_sp vbps vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3P3BPW t3e t3p3m t3p3b_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT3P3BNW t3e t3p3m t3p3b_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P3BNS t3p3b_sn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3P3LBN vss t3e vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62
XT3P3LBP vdda t3e vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.3 ad=0.296 as=0.296 pd=2.62 ps=2.62

* tap buffers, first stage as a pair input
* second stage 6/3: sixteen latch clocks and the bank wire
XB0AP t0b t0e vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0AN t0b t0e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0BP tap0 t0b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB0BN tap0 t0b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB1AP t1b t1e vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1AN t1b t1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1BP tap1 t1b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB1BN tap1 t1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2AP t2b t2e vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2AN t2b t2e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2BP tap2 t2b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB2BN tap2 t2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB3AP t3b t3e vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB3AN t3b t3e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3BP tap3 t3b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB3BN tap3 t3b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
