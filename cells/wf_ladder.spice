* wf_ladder reference ladder

.subckt wf_ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS

* Segments
xr0 VREFN TAP1 VSS sky130_fd_pr__res_high_po_2p85 l=7.55  $ 1.0 kohm, 2.85 um because the heads set the mismatch
xr1 TAP1 TAP2 VSS sky130_fd_pr__res_high_po_2p85 l=7.55   $ 1.0 kohm, equal to every segment
xr2 TAP2 TAP3 VSS sky130_fd_pr__res_high_po_2p85 l=7.55   $ 1.0 kohm, equal to every segment
xr3 TAP3 TAP4 VSS sky130_fd_pr__res_high_po_2p85 l=7.55   $ 1.0 kohm, equal to every segment
xr4 TAP4 TAP5 VSS sky130_fd_pr__res_high_po_2p85 l=7.55   $ 1.0 kohm, equal to every segment
xr5 TAP5 TAP6 VSS sky130_fd_pr__res_high_po_2p85 l=7.55   $ 1.0 kohm, equal to every segment
xr6 TAP6 TAP7 VSS sky130_fd_pr__res_high_po_2p85 l=7.55   $ 1.0 kohm, equal to every segment
xr7 TAP7 VREFP VSS sky130_fd_pr__res_high_po_2p85 l=7.55  $ 1.0 kohm, 100 uA over 0.8 V

* Tap decoupling
* Each tap carries two 28 um MIM squares (3.2 pF), because seven slices kick the
* taps in phase through the ladder's slowest mode (6.57 R C). The bottom plate
* (met3, c1) is on the tap, so its substrate capacitance adds to the decoupling.
xc1a VSS TAP1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap, under the 30 um maximum
xc1b VSS TAP1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half
xc2a VSS TAP2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap
xc2b VSS TAP2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half
xc3a VSS TAP3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap
xc3b VSS TAP3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half
xc4a VSS TAP4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap
xc4b VSS TAP4 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half
xc5a VSS TAP5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap
xc5b VSS TAP5 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half
xc6a VSS TAP6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap
xc6b VSS TAP6 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half
xc7a VSS TAP7 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, half the tap's cap
xc7b VSS TAP7 sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.6 pF, second half

* Bottom-plate parasitics
* Estimated from the PDK's Magic extraction rules for met3 to substrate
* (12.37 aF/um2 and 40.99 aF/um) on a 28.4 um plate: 10 fF of area and 5 fF of
* fringe for each MIM square.
cb1a TAP1 VSS 15f
cb1b TAP1 VSS 15f
cb2a TAP2 VSS 15f
cb2b TAP2 VSS 15f
cb3a TAP3 VSS 15f
cb3b TAP3 VSS 15f
cb4a TAP4 VSS 15f
cb4b TAP4 VSS 15f
cb5a TAP5 VSS 15f
cb5b TAP5 VSS 15f
cb6a TAP6 VSS 15f
cb6b TAP6 VSS 15f
cb7a TAP7 VSS 15f
cb7b TAP7 VSS 15f

.ends wf_ladder
