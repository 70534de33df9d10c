* LISTRA delay-locked loop
.subckt listra_dll ref_clk rst_n trim0 trim1 trim2 trim3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ clk_ref vctrl locked vdda vss

* reference and line
Xref ref_clk ph0p ph0n clk_ref vctrl vbp vdda vss listra_ref_buffer
Xline ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n ph16p ph16n vctrl vbp vdda vss listra_delay_line

* estimated wire load of each element output, schematic only
* The drawn line carries its own wire (doc/notes/layout.md), so these go once the
* DLL's rows run on the extracted line.
Cline0p ph0p vss 3f
Cline0n ph0n vss 3f
Cline1p ph1p vss 3f
Cline1n ph1n vss 3f
Cline2p ph2p vss 3f
Cline2n ph2n vss 3f
Cline3p ph3p vss 3f
Cline3n ph3n vss 3f
Cline4p ph4p vss 3f
Cline4n ph4n vss 3f
Cline5p ph5p vss 3f
Cline5n ph5n vss 3f
Cline6p ph6p vss 3f
Cline6n ph6n vss 3f
Cline7p ph7p vss 3f
Cline7n ph7n vss 3f
Cline8p ph8p vss 3f
Cline8n ph8n vss 3f
Cline9p ph9p vss 3f
Cline9n ph9n vss 3f
Cline10p ph10p vss 3f
Cline10n ph10n vss 3f
Cline11p ph11p vss 3f
Cline11n ph11n vss 3f
Cline12p ph12p vss 3f
Cline12n ph12n vss 3f
Cline13p ph13p vss 3f
Cline13n ph13n vss 3f
Cline14p ph14p vss 3f
Cline14n ph14n vss 3f
Cline15p ph15p vss 3f
Cline15n ph15n vss 3f
Cline16p ph16p vss 3f
Cline16n ph16n vss 3f

* phase buffers
Xbuf0p ph0p bph0p vdda vss listra_phase_buffer
Xbuf0n ph0n bph0n vdda vss listra_phase_buffer
Xbuf1p ph1p bph1p vdda vss listra_phase_buffer
Xbuf1n ph1n bph1n vdda vss listra_phase_buffer
Xbuf2p ph2p bph2p vdda vss listra_phase_buffer
Xbuf2n ph2n bph2n vdda vss listra_phase_buffer
Xbuf3p ph3p bph3p vdda vss listra_phase_buffer
Xbuf3n ph3n bph3n vdda vss listra_phase_buffer
Xbuf4p ph4p bph4p vdda vss listra_phase_buffer
Xbuf4n ph4n bph4n vdda vss listra_phase_buffer
Xbuf5p ph5p bph5p vdda vss listra_phase_buffer
Xbuf5n ph5n bph5n vdda vss listra_phase_buffer
Xbuf6p ph6p bph6p vdda vss listra_phase_buffer
Xbuf6n ph6n bph6n vdda vss listra_phase_buffer
Xbuf7p ph7p bph7p vdda vss listra_phase_buffer
Xbuf7n ph7n bph7n vdda vss listra_phase_buffer
Xbuf8p ph8p bph8p vdda vss listra_phase_buffer
Xbuf8n ph8n bph8n vdda vss listra_phase_buffer
Xbuf9p ph9p bph9p vdda vss listra_phase_buffer
Xbuf9n ph9n bph9n vdda vss listra_phase_buffer
Xbuf10p ph10p bph10p vdda vss listra_phase_buffer
Xbuf10n ph10n bph10n vdda vss listra_phase_buffer
Xbuf11p ph11p bph11p vdda vss listra_phase_buffer
Xbuf11n ph11n bph11n vdda vss listra_phase_buffer
Xbuf12p ph12p bph12p vdda vss listra_phase_buffer
Xbuf12n ph12n bph12n vdda vss listra_phase_buffer
Xbuf13p ph13p bph13p vdda vss listra_phase_buffer
Xbuf13n ph13n bph13n vdda vss listra_phase_buffer
Xbuf14p ph14p bph14p vdda vss listra_phase_buffer
Xbuf14n ph14n bph14n vdda vss listra_phase_buffer
Xbuf15p ph15p bph15p vdda vss listra_phase_buffer
Xbuf15n ph15n bph15n vdda vss listra_phase_buffer
Xbuf16p ph16p bph16p vdda vss listra_phase_buffer
Xbuf16n ph16n bph16n vdda vss listra_phase_buffer

* estimated wire load, buffer to the eight banks
Cwire0p bph0p vss 10f
Cwire0n bph0n vss 10f
Cwire1p bph1p vss 10f
Cwire1n bph1n vss 10f
Cwire2p bph2p vss 10f
Cwire2n bph2n vss 10f
Cwire3p bph3p vss 10f
Cwire3n bph3n vss 10f
Cwire4p bph4p vss 10f
Cwire4n bph4n vss 10f
Cwire5p bph5p vss 10f
Cwire5n bph5n vss 10f
Cwire6p bph6p vss 10f
Cwire6n bph6n vss 10f
Cwire7p bph7p vss 10f
Cwire7n bph7n vss 10f
Cwire8p bph8p vss 10f
Cwire8n bph8n vss 10f
Cwire9p bph9p vss 10f
Cwire9n bph9n vss 10f
Cwire10p bph10p vss 10f
Cwire10n bph10n vss 10f
Cwire11p bph11p vss 10f
Cwire11n bph11n vss 10f
Cwire12p bph12p vss 10f
Cwire12n bph12n vss 10f
Cwire13p bph13p vss 10f
Cwire13n bph13n vss 10f
Cwire14p bph14p vss 10f
Cwire14n bph14n vss 10f
Cwire15p bph15p vss 10f
Cwire15n bph15n vss 10f
Cwire16p bph16p vss 10f
Cwire16n bph16n vss 10f

* loop
Xpfd bph0p bph16p hold vctrl vbp up upb dn dnb vdda vss listra_pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda vss listra_cp
Xcpbuf vctrl dump vbp vdda vss listra_cp_buffer
Xbias vctrl vbp rst_n harmonic short hold vdda vss listra_bias

* harmonic-lock detector and lock indication
Xdetect bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n
+ bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ hold locked harmonic short vdda vss listra_lock_detect

* dummy PFD taps
* Each is the gate area that ref or fb presents inside the PFD (5.9 um at 0.15 um).
XtapN0n vss bph0n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP0n vdda bph0n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN1p vss bph1p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP1p vdda bph1p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN1n vss bph1n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP1n vdda bph1n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN2p vss bph2p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP2p vdda bph2p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN2n vss bph2n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP2n vdda bph2n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN3p vss bph3p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP3p vdda bph3p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN3n vss bph3n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP3n vdda bph3n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN4p vss bph4p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP4p vdda bph4p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN4n vss bph4n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP4n vdda bph4n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN5p vss bph5p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP5p vdda bph5p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN5n vss bph5n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP5n vdda bph5n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN6p vss bph6p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP6p vdda bph6p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN6n vss bph6n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP6n vdda bph6n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN7p vss bph7p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP7p vdda bph7p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN7n vss bph7n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP7n vdda bph7n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN8p vss bph8p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP8p vdda bph8p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN8n vss bph8n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP8n vdda bph8n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN9p vss bph9p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP9p vdda bph9p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN9n vss bph9n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP9n vdda bph9n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN10p vss bph10p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP10p vdda bph10p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN10n vss bph10n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP10n vdda bph10n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN11p vss bph11p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP11p vdda bph11p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN11n vss bph11n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP11n vdda bph11n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN12p vss bph12p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP12p vdda bph12p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN12n vss bph12n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP12n vdda bph12n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN13p vss bph13p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP13p vdda bph13p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN13n vss bph13n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP13n vdda bph13n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN14p vss bph14p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP14p vdda bph14p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN14n vss bph14n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP14n vdda bph14n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN15p vss bph15p vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP15p vdda bph15p vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN15n vss bph15n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP15n vdda bph15n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN16n vss bph16n vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP16n vdda bph16n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
.ends
