SAVOR sequence: savor_ctrl drives the receiver through reset, LO, gain and load
* ============================================================================
* sequence.sp  Whole receiver under its control logic, 0.1 GHz LO
* ============================================================================

* savor_ctrl runs from its RTL in Icarus through d_cosim (make rtl builds
* build/rtl/savor_ctrl.vvp). Its outputs reach the pins through bridges with
* 1 ns edges and the kit buffer cells on the chip's vdd and vss, as the other
* benches drive the control pins.

.include $ROOT/netlist/savor_rx.spice

.param emf=0.065
.param reset_off=0.5u lo_request=1u gain_request=14.4u load_request=16.6u

* supply ramp on vdd and lo_vdd, every supply and ground pin behind its
* package model
vsupply   supply 0       pwl(0 0 0.5u {vdd})
.include $ROOT/bench/package.spice

* stimulus 0.11 GHz, -25 dBm incident at a short
vgen      gen 0          dc 0 sin(0 {emf} 110meg)
rgen      gen rfin       50

* LO 0.1 GHz, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 100meg)
rlo       lo_gen lo      50

* electrode in air at the port
relectrode port electrode 5
celectrode electrode vss 100f

* IF load
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

* ----------------------------------------------------------------------------
* Back end: 40 MHz clock and requests
* ----------------------------------------------------------------------------

vclk      clk 0          pulse(0 {vdd} 0 1n 1n 11.5n 25n)
vrst      rst_n 0        pwl(0 0 {reset_off} 0 {reset_off + 1n} {vdd})
vgain1    gain1 0        pwl(0 0 {gain_request} 0 {gain_request + 1n} {vdd})
vgain0    gain0 0        pwl(0 {vdd} {gain_request} {vdd} {gain_request + 1n} 0)
vload     load 0         pwl(0 0 {load_request} 0 {load_request + 1n} {vdd})
vlo_req   lo_req 0       pwl(0 0 {lo_request} 0 {lo_request + 1n} {vdd})

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

atoctrl   [clk rst_n gain1 gain0 load lo_req] [dclk drst_n dgain1 dgain0 dload dlo_req] to_logic
.model to_logic   adc_bridge(in_low=0.9 in_high=0.9)

actrl     [dclk drst_n dgain1 dgain0 dload dlo_req] [dg10 dg20 dterm_en dlo_en dready] savor_ctrl
.model savor_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/savor_ctrl.vvp"])

afromctrl [dg10 dg20 dterm_en dlo_en dready] [g10_out g20_out term_en_out lo_en_out ready] to_pins
.model to_pins    dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)

.include $ROOT/bench/control_cells.spice
xdriveg10     g10_out     vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     g20_out     vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en term_en_out vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2
xdrivelo_en   lo_en_out   vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
cready    ready 0              0.2p

* XSPICE devices make ngspice cut trtol to 1, which took the run past 20 CPU
* minutes. The bridges set a breakpoint at every edge, so the analog default
* is kept. A 1 ns step limit left 2 % of numerical scatter on the IF phasor
* and 0.25 ns leaves 1e-4, at less CPU.
.option xtrtol=7

* With vss behind the package, trapezoidal integration at this step rang on
* the grounds' fast mode and scattered the IF phasor by 1 %. Gear damps it,
* for about 1.7 times the CPU.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

save v(ifp) v(ifn) v(ready) v(lo_en) v(g10) v(g20) v(term_en)
tran 0.25n 18.8u 0 0.25n uic
linearize v(ifp) v(ifn) v(ready) v(lo_en) v(g10) v(g20) v(term_en)
wrdata sequence.txt v(ifp) v(ifn) v(ready) v(lo_en) v(g10) v(g20) v(term_en)
.endc

.end
