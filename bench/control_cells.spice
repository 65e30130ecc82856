* ============================================================================
* control_cells.spice  Kit buffer cell that drives each control pin
* ============================================================================

* The control logic's flops drive the pins from the chip's own vdd and vss,
* so a pin holds its level against the core's ground bounce. Each deck wires
* sky130_fd_sc_hd__buf_2 (A VGND VNB VPB VPWR X) on vdd and vss.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
