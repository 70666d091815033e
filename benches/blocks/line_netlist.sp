* twelve cells with band loads and phase converter gate loads
* nodes: vdl line supply, vdd bench supply, s0p s0n input, vbp vbn bias, b0 b1 b2 band

xstage0 vdl 0 s0p s0n stage0p stage0n vbp vbn delay_cell
xph1 vdl 0 stage0p stage0n ph1p ph1n vbp vbn delay_cell
xph2 vdl 0 ph1p ph1n ph2p ph2n vbp vbn delay_cell
xph3 vdl 0 ph2p ph2n ph3p ph3n vbp vbn delay_cell
xph4 vdl 0 ph3p ph3n ph4p ph4n vbp vbn delay_cell
xph5 vdl 0 ph4p ph4n ph5p ph5n vbp vbn delay_cell
xph6 vdl 0 ph5p ph5n ph6p ph6n vbp vbn delay_cell
xph7 vdl 0 ph6p ph6n ph7p ph7n vbp vbn delay_cell
xph8 vdl 0 ph7p ph7n ph8p ph8n vbp vbn delay_cell
xph9 vdl 0 ph8p ph8n ph9p ph9n vbp vbn delay_cell
xph10 vdl 0 ph9p ph9n ph10p ph10n vbp vbn delay_cell
xdummy vdl 0 ph10p ph10n dummyp dummyn vbp vbn delay_cell

* band loads
xbandstage0p vdl 0 stage0p b0 b1 b2 band_load
xbandstage0n vdl 0 stage0n b0 b1 b2 band_load
xbandph1p vdl 0 ph1p b0 b1 b2 band_load
xbandph1n vdl 0 ph1n b0 b1 b2 band_load
xbandph2p vdl 0 ph2p b0 b1 b2 band_load
xbandph2n vdl 0 ph2n b0 b1 b2 band_load
xbandph3p vdl 0 ph3p b0 b1 b2 band_load
xbandph3n vdl 0 ph3n b0 b1 b2 band_load
xbandph4p vdl 0 ph4p b0 b1 b2 band_load
xbandph4n vdl 0 ph4n b0 b1 b2 band_load
xbandph5p vdl 0 ph5p b0 b1 b2 band_load
xbandph5n vdl 0 ph5n b0 b1 b2 band_load
xbandph6p vdl 0 ph6p b0 b1 b2 band_load
xbandph6n vdl 0 ph6n b0 b1 b2 band_load
xbandph7p vdl 0 ph7p b0 b1 b2 band_load
xbandph7n vdl 0 ph7n b0 b1 b2 band_load
xbandph8p vdl 0 ph8p b0 b1 b2 band_load
xbandph8n vdl 0 ph8n b0 b1 b2 band_load
xbandph9p vdl 0 ph9p b0 b1 b2 band_load
xbandph9n vdl 0 ph9n b0 b1 b2 band_load
xbandph10p vdl 0 ph10p b0 b1 b2 band_load
xbandph10n vdl 0 ph10n b0 b1 b2 band_load
xbanddummyp vdl 0 dummyp b0 b1 b2 band_load
xbanddummyn vdl 0 dummyn b0 b1 b2 band_load

* phase converter input stand-in
xconvnstage0p 0 stage0p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpstage0p vdd stage0p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnstage0n 0 stage0n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpstage0n vdd stage0n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph1p 0 ph1p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph1p vdd ph1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph1n 0 ph1n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph1n vdd ph1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph2p 0 ph2p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph2p vdd ph2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph2n 0 ph2n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph2n vdd ph2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph3p 0 ph3p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph3p vdd ph3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph3n 0 ph3n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph3n vdd ph3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph4p 0 ph4p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph4p vdd ph4p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph4n 0 ph4n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph4n vdd ph4n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph5p 0 ph5p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph5p vdd ph5p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph5n 0 ph5n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph5n vdd ph5n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph6p 0 ph6p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph6p vdd ph6p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph6n 0 ph6n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph6n vdd ph6n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph7p 0 ph7p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph7p vdd ph7p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph7n 0 ph7n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph7n vdd ph7n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph8p 0 ph8p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph8p vdd ph8p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph8n 0 ph8n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph8n vdd ph8n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph9p 0 ph9p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph9p vdd ph9p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph9n 0 ph9n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph9n vdd ph9n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph10p 0 ph10p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph10p vdd ph10p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvnph10n 0 ph10n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpph10n vdd ph10n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvndummyp 0 dummyp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpdummyp vdd dummyp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvndummyn 0 dummyn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconvpdummyn vdd dummyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
