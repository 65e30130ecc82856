SAVOR bias block alone: output currents into their receiving diodes
* ============================================================================
* bias_currents.sp  Bias output currents after a supply ramp
* ============================================================================

* supply ramp with package model, so the start-up brings the core up
vsupply   supply 0       pwl(0 0 10u {vdd})
lsupply   supply supply_l 1n
rsupply   supply_l vddpin 0.5
vsensevdd vddpin vdd     dc 0

xbias     vdd vssbias ibuf iif vcm vmix savor_bias
vsensevss vssbias 0      dc 0

* buffer's reference diode on ibuf
vsenseibuf ibuf ibufload dc 0
xloadibuf  ibufload ibufload 0 0 sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.25  ad=0.29 as=0.29 pd=2.58 ps=2.58

* IF amplifier's receiving diode on iif
vsenseiif  iif iifload   dc 0
xloadiif   iifload iifload 0 0   sky130_fd_pr__nfet_01v8      w=2 l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vsensevdd) i(vsensevss) i(vsenseibuf) i(vsenseiif) v(vdd) v(vcm) v(vmix)
tran 20n 40u 0 100n uic

* settled values over the last 5 us
meas tran ibuf_a  avg i(vsenseibuf) from=35u to=40u
meas tran iif_a   avg i(vsenseiif)  from=35u to=40u
meas tran vdd_v   avg v(vdd)        from=35u to=40u
meas tran vcm_v   avg v(vcm)        from=35u to=40u
meas tran vmix_v  avg v(vmix)       from=35u to=40u
meas tran supply_a avg i(vsensevdd) from=35u to=40u
meas tran return_a avg i(vsensevss) from=35u to=40u

let ibuf_ua = ibuf_a * 1e6
let iif_ua = iif_a * 1e6
let iout_min_ua = ibuf_ua
let iout_max_ua = iif_ua
if iif_ua < ibuf_ua
  let iout_min_ua = iif_ua
  let iout_max_ua = ibuf_ua
end
let vcm_ratio = vcm_v / vdd_v
let vmix_ratio = vmix_v / vdd_v

* A dead core gives zero current, which would pass the upper row. Its
* figures are withheld so that both rows fail.
if iout_min_ua > 1
  echo "ibuf_ua = $&ibuf_ua"
  echo "iif_ua = $&iif_ua"
  echo "iout_min_ua = $&iout_min_ua"
  echo "iout_max_ua = $&iout_max_ua"
else
  echo "reference dead, ibuf $&ibuf_ua uA and iif $&iif_ua uA: current figures withheld"
end
echo "vcm_ratio = $&vcm_ratio"
echo "vmix_ratio = $&vmix_ratio"

* branch currents for the current density table
let supply_ma = abs(supply_a) * 1e3
let return_ma = abs(return_a) * 1e3
let ibuf_ma = abs(ibuf_a) * 1e3
let iif_ma = abs(iif_a) * 1e3
echo "supply_ma = $&supply_ma"
echo "return_ma = $&return_ma"
echo "ibuf_ma = $&ibuf_ma"
echo "iif_ma = $&iif_ma"
.endc

.end
