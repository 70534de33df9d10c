LISTRA lock detector on the line at fixed vctrl: short line, fundamental, two and three periods

* supply
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdd vdda 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vref ref_source 0 pulse(0 {vdda} 0.1n 50p 50p 1.95n 4n)
Rref ref_source ref_clk 50
Cclk_ref clk_ref 0 5f

* vctrl forced through 10 ohm, no loop
Vctrl vctrl_source 0 {vdda}
Rctrl vctrl_source vctrl 10

* replica bias for vbp
* Its start-up inputs are held released and its timer starts charged, so its pull-up
* stays off and the source alone sets vctrl.
Rrst rst_n vdda 10k
Rharmonic bias_harmonic 0 10k
Rshort bias_short vdda 10k
Xbias vctrl vbp rst_n bias_harmonic bias_short bias_hold vdda 0 listra_bias
.ic v(xbias.timer)={vdda}

* hold at the detector, raised once the fundamental case has locked
Vhold hold_source 0 pwl(0 0 112.5n 0 112.55n {vdda})
Rhold hold_source hold 1k

* reference buffer and line
Xref ref_clk ph0p ph0n clk_ref vctrl vbp vdda 0 listra_ref_buffer
Xline ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n
+ ph16p ph16n
+ vctrl vbp vdda 0 listra_delay_line

* estimated wire load of each element output, as in listra_dll
Cline0p ph0p 0 3f
Cline0n ph0n 0 3f
Cline1p ph1p 0 3f
Cline1n ph1n 0 3f
Cline2p ph2p 0 3f
Cline2n ph2n 0 3f
Cline3p ph3p 0 3f
Cline3n ph3n 0 3f
Cline4p ph4p 0 3f
Cline4n ph4n 0 3f
Cline5p ph5p 0 3f
Cline5n ph5n 0 3f
Cline6p ph6p 0 3f
Cline6n ph6n 0 3f
Cline7p ph7p 0 3f
Cline7n ph7n 0 3f
Cline8p ph8p 0 3f
Cline8n ph8n 0 3f
Cline9p ph9p 0 3f
Cline9n ph9n 0 3f
Cline10p ph10p 0 3f
Cline10n ph10n 0 3f
Cline11p ph11p 0 3f
Cline11n ph11n 0 3f
Cline12p ph12p 0 3f
Cline12n ph12n 0 3f
Cline13p ph13p 0 3f
Cline13n ph13n 0 3f
Cline14p ph14p 0 3f
Cline14n ph14n 0 3f
Cline15p ph15p 0 3f
Cline15n ph15n 0 3f
Cline16p ph16p 0 3f
Cline16n ph16n 0 3f

* phase buffers and their loads as in listra_dll, with the PFD's two taps as dummies too
Xbuf0p ph0p bph0p vdda 0 listra_phase_buffer
Xbuf0n ph0n bph0n vdda 0 listra_phase_buffer
Xbuf1p ph1p bph1p vdda 0 listra_phase_buffer
Xbuf1n ph1n bph1n vdda 0 listra_phase_buffer
Xbuf2p ph2p bph2p vdda 0 listra_phase_buffer
Xbuf2n ph2n bph2n vdda 0 listra_phase_buffer
Xbuf3p ph3p bph3p vdda 0 listra_phase_buffer
Xbuf3n ph3n bph3n vdda 0 listra_phase_buffer
Xbuf4p ph4p bph4p vdda 0 listra_phase_buffer
Xbuf4n ph4n bph4n vdda 0 listra_phase_buffer
Xbuf5p ph5p bph5p vdda 0 listra_phase_buffer
Xbuf5n ph5n bph5n vdda 0 listra_phase_buffer
Xbuf6p ph6p bph6p vdda 0 listra_phase_buffer
Xbuf6n ph6n bph6n vdda 0 listra_phase_buffer
Xbuf7p ph7p bph7p vdda 0 listra_phase_buffer
Xbuf7n ph7n bph7n vdda 0 listra_phase_buffer
Xbuf8p ph8p bph8p vdda 0 listra_phase_buffer
Xbuf8n ph8n bph8n vdda 0 listra_phase_buffer
Xbuf9p ph9p bph9p vdda 0 listra_phase_buffer
Xbuf9n ph9n bph9n vdda 0 listra_phase_buffer
Xbuf10p ph10p bph10p vdda 0 listra_phase_buffer
Xbuf10n ph10n bph10n vdda 0 listra_phase_buffer
Xbuf11p ph11p bph11p vdda 0 listra_phase_buffer
Xbuf11n ph11n bph11n vdda 0 listra_phase_buffer
Xbuf12p ph12p bph12p vdda 0 listra_phase_buffer
Xbuf12n ph12n bph12n vdda 0 listra_phase_buffer
Xbuf13p ph13p bph13p vdda 0 listra_phase_buffer
Xbuf13n ph13n bph13n vdda 0 listra_phase_buffer
Xbuf14p ph14p bph14p vdda 0 listra_phase_buffer
Xbuf14n ph14n bph14n vdda 0 listra_phase_buffer
Xbuf15p ph15p bph15p vdda 0 listra_phase_buffer
Xbuf15n ph15n bph15n vdda 0 listra_phase_buffer
Xbuf16p ph16p bph16p vdda 0 listra_phase_buffer
Xbuf16n ph16n bph16n vdda 0 listra_phase_buffer
Cwire0p bph0p 0 10f
Cwire0n bph0n 0 10f
Cwire1p bph1p 0 10f
Cwire1n bph1n 0 10f
Cwire2p bph2p 0 10f
Cwire2n bph2n 0 10f
Cwire3p bph3p 0 10f
Cwire3n bph3n 0 10f
Cwire4p bph4p 0 10f
Cwire4n bph4n 0 10f
Cwire5p bph5p 0 10f
Cwire5n bph5n 0 10f
Cwire6p bph6p 0 10f
Cwire6n bph6n 0 10f
Cwire7p bph7p 0 10f
Cwire7n bph7n 0 10f
Cwire8p bph8p 0 10f
Cwire8n bph8n 0 10f
Cwire9p bph9p 0 10f
Cwire9n bph9n 0 10f
Cwire10p bph10p 0 10f
Cwire10n bph10n 0 10f
Cwire11p bph11p 0 10f
Cwire11n bph11n 0 10f
Cwire12p bph12p 0 10f
Cwire12n bph12n 0 10f
Cwire13p bph13p 0 10f
Cwire13n bph13n 0 10f
Cwire14p bph14p 0 10f
Cwire14n bph14n 0 10f
Cwire15p bph15p 0 10f
Cwire15n bph15n 0 10f
Cwire16p bph16p 0 10f
Cwire16n bph16n 0 10f
XtapN0p 0 bph0p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP0p vdda bph0p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN0n 0 bph0n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP0n vdda bph0n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN1p 0 bph1p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP1p vdda bph1p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN1n 0 bph1n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP1n vdda bph1n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN2p 0 bph2p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP2p vdda bph2p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN2n 0 bph2n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP2n vdda bph2n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN3p 0 bph3p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP3p vdda bph3p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN3n 0 bph3n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP3n vdda bph3n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN4p 0 bph4p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP4p vdda bph4p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN4n 0 bph4n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP4n vdda bph4n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN5p 0 bph5p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP5p vdda bph5p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN5n 0 bph5n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP5n vdda bph5n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN6p 0 bph6p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP6p vdda bph6p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN6n 0 bph6n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP6n vdda bph6n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN7p 0 bph7p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP7p vdda bph7p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN7n 0 bph7n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP7n vdda bph7n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN8p 0 bph8p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP8p vdda bph8p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN8n 0 bph8n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP8n vdda bph8n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN9p 0 bph9p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP9p vdda bph9p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN9n 0 bph9n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP9n vdda bph9n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN10p 0 bph10p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP10p vdda bph10p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN10n 0 bph10n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP10n vdda bph10n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN11p 0 bph11p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP11p vdda bph11p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN11n 0 bph11n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP11n vdda bph11n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN12p 0 bph12p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP12p vdda bph12p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN12n 0 bph12n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP12n vdda bph12n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN13p 0 bph13p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP13p vdda bph13p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN13n 0 bph13n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP13n vdda bph13n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN14p 0 bph14p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP14p vdda bph14p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN14n 0 bph14n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP14n vdda bph14n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN15p 0 bph15p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP15p vdda bph15p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN15n 0 bph15n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP15n vdda bph15n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN16p 0 bph16p 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP16p vdda bph16p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN16n 0 bph16n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP16n vdda bph16n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46

* eight idle latch inputs on every buffer, as one instance of eight a phase
Xloads0 0 bph0p bph0n vdda 0 listra_latch_input m=8
Xloads1 0 bph1p bph1n vdda 0 listra_latch_input m=8
Xloads2 0 bph2p bph2n vdda 0 listra_latch_input m=8
Xloads3 0 bph3p bph3n vdda 0 listra_latch_input m=8
Xloads4 0 bph4p bph4n vdda 0 listra_latch_input m=8
Xloads5 0 bph5p bph5n vdda 0 listra_latch_input m=8
Xloads6 0 bph6p bph6n vdda 0 listra_latch_input m=8
Xloads7 0 bph7p bph7n vdda 0 listra_latch_input m=8
Xloads8 0 bph8p bph8n vdda 0 listra_latch_input m=8
Xloads9 0 bph9p bph9n vdda 0 listra_latch_input m=8
Xloads10 0 bph10p bph10n vdda 0 listra_latch_input m=8
Xloads11 0 bph11p bph11n vdda 0 listra_latch_input m=8
Xloads12 0 bph12p bph12n vdda 0 listra_latch_input m=8
Xloads13 0 bph13p bph13n vdda 0 listra_latch_input m=8
Xloads14 0 bph14p bph14n vdda 0 listra_latch_input m=8
Xloads15 0 bph15p bph15n vdda 0 listra_latch_input m=8
Xloads16 0 bph16p bph16n vdda 0 listra_latch_input m=8

Xdetect bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n
+ bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n
+ bph16p bph16n
+ hold locked harmonic short vdda 0 listra_lock_detect
Clocked locked 0 10f

.save v(vdda) v(bph0p) v(bph1p) v(bph1n) v(bph3p) v(bph3n) v(bph16p) v(locked) v(harmonic) v(short)
.save v(xdetect.clock) v(xdetect.early_low) v(xdetect.late_high)
.option klu

.control
set num_threads=1

* Every run starts from the line at rest, which reads ph1 to ph15 all 0. The first
* ph0 edge therefore reads nothing real, and harmonic (three readings) and locked
* (26) can rise half a period after the fourth edge and right after the 27th at the
* earliest. Outputs are read 3.4 ns after a ph0 edge: the harmonic chain takes up
* to 0.85 ns after ph0's falling edge at ss_cold.

* short line, vctrl = vdda
tran 5p 16.2n 0 50p
let half = 0.5 * v(vdda)[0]
set half = "$&half"
meas tran short_edge2 when v(bph0p)=$half rise=2
meas tran short_end2 when v(bph16p)=$half rise=2
meas tran short_edge4 when v(bph0p)=$half rise=4
let short_line_periods = (short_end2 - short_edge2) / 4n
let read = short_edge4 + 3.4n
meas tran short_locked find v(locked) at=$&read
meas tran short_harmonic find v(harmonic) at=$&read
meas tran short_short find v(short) at=$&read
let short_line_ok = (short_locked lt $half) * (short_harmonic lt $half) * (short_short gt $half) * (short_line_periods lt 0.875)
print short_line_periods short_line_ok
set short_line_ok = "$&short_line_ok"

* search for the lock voltages
* A probe times the first edge from rest through E1 and E2. It measures only once
* ph3 has been seen high, so no measure fails on a line past its stall. 1/D is close
* to linear in vctrl down to the stall, so we run a secant on 1/D (speed, in
* periods): 0.9 V, 0.85 V, then on to three periods.
set probe = 0
set probe_v = 0.9
repeat 6
  alter vctrl dc = $probe_v
  tran 5p 3.8n 0 50p
  let speed = 0
  if mean(v(bph3p) gt $half) gt 0
    meas tran probe_ph1 when v(bph1p)=$half rise=1
    meas tran probe_ph3 when v(bph3p)=$half rise=1
    let speed = 4n / (8 * (probe_ph3 - probe_ph1))
  end
  if $probe eq 0
    set v0 = $probe_v
    set g0 = "$&speed"
    let step = -0.05
  else
    let step = (1/3 - speed) * ($probe_v - $va) / (speed - $ga)
  end
  if $probe eq 1
    set v1 = $probe_v
    set g1 = "$&speed"
  end
  set va = $probe_v
  set ga = "$&speed"
  if $probe gt 0
    if abs(3 * speed - 1) lt 0.04
      break
    end
  end
  let next = $probe_v + step
  set probe_v = "$&next"
  let next = $probe + 1
  set probe = "$&next"
end
echo probes: 0.9 V $g0, 0.85 V $g1, last $va V $ga

* case voltages: fundamental from the first two probes; two periods between the
* 0.85 V probe and the last, or from the first two if 0.85 V is already past it
let fundamental_vctrl = $v0 + (1 - $g0) * ($v1 - $v0) / ($g1 - $g0)
let two_period_vctrl = $v1 + (0.5 - $g1) * ($va - $v1) / ($ga - $g1)
if $g1 lt 0.5
  let two_period_vctrl = $v0 + (0.5 - $g0) * ($v1 - $v0) / ($g1 - $g0)
end
let three_period_vctrl = $va
set fundamental_vctrl = "$&fundamental_vctrl"
set two_period_vctrl = "$&two_period_vctrl"
set three_period_vctrl = "$&three_period_vctrl"
print fundamental_vctrl two_period_vctrl three_period_vctrl

* fundamental
* locked must be low after the 26th edge and high after the 27th, the 26th reading
* of the pattern, then fall at once when hold rises at 112.5 ns. Looser tolerances
* over these 26 periods lost the count at tt, so the case runs at full accuracy.
alter vctrl dc = $fundamental_vctrl
tran 5p 113.5n 0 50p
meas tran fund_edge2 when v(bph0p)=$half rise=2
meas tran fund_end2 when v(bph16p)=$half rise=2
meas tran fund_edge3 when v(bph0p)=$half rise=3
meas tran fund_end3 when v(bph16p)=$half rise=3
meas tran fund_edge4 when v(bph0p)=$half rise=4
meas tran fund_edge26 when v(bph0p)=$half rise=26
meas tran fund_edge27 when v(bph0p)=$half rise=27
let fundamental_periods = (fund_end2 - fund_edge2 + fund_end3 - fund_edge3) / 8n
let read = fund_edge4 + 3.4n
meas tran fund_harmonic find v(harmonic) at=$&read
meas tran fund_short find v(short) at=$&read
let read = fund_edge26 + 3.4n
meas tran fund_early_locked find v(locked) at=$&read
let read = fund_edge27 + 3.4n
meas tran fund_locked find v(locked) at=$&read
meas tran fund_held_locked find v(locked) at=113.4n
let fundamental_ok = (fund_early_locked lt $half) * (fund_locked gt $half) * (fund_harmonic lt $half) * (fund_short gt $half) * (fund_held_locked lt $half) * (abs(fundamental_periods - 1) lt 0.03)

* sampling clock and window at the fourth edge
meas tran fund_clock4 when v(xdetect.clock)=$half rise=4
let clock_lag_ps = (fund_clock4 - fund_edge4) * 1e12
let before = fund_clock4 - 1n
meas tran early_open when v(xdetect.early_low)=$half rise=1 td=$&before
meas tran late_open when v(xdetect.late_high)=$half rise=1 td=$&before
meas tran early_close when v(xdetect.early_low)=$half fall=1 td=$&fund_clock4
meas tran late_close when v(xdetect.late_high)=$half fall=1 td=$&fund_clock4
let opened = (early_open + late_open + abs(early_open - late_open)) / 2
let closed = (early_close + late_close - abs(early_close - late_close)) / 2
let window_setup_ps = (fund_clock4 - opened) * 1e12
let window_hold_ps = (closed - fund_clock4) * 1e12
print clock_lag_ps window_setup_ps window_hold_ps
print fundamental_periods fundamental_ok
set fundamental_ok = "$&fundamental_ok"

* two periods
* The harmonic cases give the line's delay as the probes measure it, 16 times that
* of E1 and E2 on the first edge: at ss_hot near three periods the line loses its
* first pulse after a few elements, where rise and fall delays part, so no edge
* reaches ph16 whole.
alter vctrl dc = $two_period_vctrl
tran 5p 17n 0 50p
meas tran two_ph1 when v(bph1p)=$half rise=1
meas tran two_ph3 when v(bph3p)=$half rise=1
meas tran two_edge4 when v(bph0p)=$half rise=4
let two_period_periods = (two_ph3 - two_ph1) * 8 / 4n
let read = two_edge4 + 3.4n
meas tran two_locked find v(locked) at=$&read
meas tran two_harmonic find v(harmonic) at=$&read
meas tran two_short find v(short) at=$&read
let two_period_ok = (two_locked lt $half) * (two_harmonic gt $half) * (two_short lt $half) * (abs(two_period_periods - 2) lt 0.2)
print two_period_periods two_period_ok
set two_period_ok = "$&two_period_ok"

* three periods
alter vctrl dc = $three_period_vctrl
tran 5p 17n 0 50p
meas tran three_ph1 when v(bph1p)=$half rise=1
meas tran three_ph3 when v(bph3p)=$half rise=1
meas tran three_edge4 when v(bph0p)=$half rise=4
let three_period_periods = (three_ph3 - three_ph1) * 8 / 4n
let read = three_edge4 + 3.4n
meas tran three_locked find v(locked) at=$&read
meas tran three_harmonic find v(harmonic) at=$&read
meas tran three_short find v(short) at=$&read
let three_period_ok = (three_locked lt $half) * (three_harmonic gt $half) * (three_short lt $half) * (abs(three_period_periods - 3) lt 0.3)
print three_period_periods three_period_ok

let detect_ok = $short_line_ok * $fundamental_ok * $two_period_ok * three_period_ok
print detect_ok
.endc
.end
