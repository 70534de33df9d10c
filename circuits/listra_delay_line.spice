* LISTRA delay line
.subckt listra_delay_line ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n ph16p ph16n vctrl vbp vdda vss

XE0 ph0p ph0n ph1p ph1n vctrl vbp vdda vss listra_delay_cell
XE1 ph1p ph1n ph2p ph2n vctrl vbp vdda vss listra_delay_cell
XE2 ph2p ph2n ph3p ph3n vctrl vbp vdda vss listra_delay_cell
XE3 ph3p ph3n ph4p ph4n vctrl vbp vdda vss listra_delay_cell
XE4 ph4p ph4n ph5p ph5n vctrl vbp vdda vss listra_delay_cell
XE5 ph5p ph5n ph6p ph6n vctrl vbp vdda vss listra_delay_cell
XE6 ph6p ph6n ph7p ph7n vctrl vbp vdda vss listra_delay_cell
XE7 ph7p ph7n ph8p ph8n vctrl vbp vdda vss listra_delay_cell
XE8 ph8p ph8n ph9p ph9n vctrl vbp vdda vss listra_delay_cell
XE9 ph9p ph9n ph10p ph10n vctrl vbp vdda vss listra_delay_cell
XE10 ph10p ph10n ph11p ph11n vctrl vbp vdda vss listra_delay_cell
XE11 ph11p ph11n ph12p ph12n vctrl vbp vdda vss listra_delay_cell
XE12 ph12p ph12n ph13p ph13n vctrl vbp vdda vss listra_delay_cell
XE13 ph13p ph13n ph14p ph14n vctrl vbp vdda vss listra_delay_cell
XE14 ph14p ph14n ph15p ph15n vctrl vbp vdda vss listra_delay_cell
XE15 ph15p ph15n ph16p ph16n vctrl vbp vdda vss listra_delay_cell

* dummy element, so ph16 sees the same load as every other phase
XE16 ph16p ph16n dummyp dummyn vctrl vbp vdda vss listra_delay_cell
.ends
