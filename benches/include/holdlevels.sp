* STORED LEVELS
* A short record from the record start finds each charge-held level at the end
* of the last hold; the DC paths then close on those levels with CLK held low.
.control
save all
tran 0.1n 1.6u 0 0.5n
let out_cm = (v(outp) + v(outn)) / 2
let xp_store = v(xsamp.ap) - v(xp)
let xn_store = v(xsamp.an) - v(xn)
let cm_store = out_cm - v(xperi.cmfb)
let gp_store = v(outp) - v(xsamp.xbfp.gate)
let gn_store = v(outn) - v(xsamp.xbfn.gate)
meas tran ocm_tran find out_cm at=1.5995u
meas tran xp_level find xp_store at=1.5995u
meas tran xn_level find xn_store at=1.5995u
meas tran cm_level find cm_store at=1.5995u
meas tran gp_level find gp_store at=1.5995u
meas tran gn_level find gn_store at=1.5995u
if ocm_tran = 0
  quit 1
end
set tran_cm = "$&ocm_tran"

alter vdxp dc = xp_level
alter vdxn dc = xn_level
alter vdcm dc = cm_level
alter vdgp dc = gp_level
alter vdgn dc = gn_level
alter rdxp = 1e8
alter rdxn = 1e8
* 10 Mohm, not 100: about 50 pA leaks into the CMFB node, which would move the
* operating point's common mode by 5 mV across 100 Mohm. The check below reads the outputs
* themselves, not the sensing node, so the drop across the path counts.
alter rdcm = 1e7
alter rdgp = 1e6
alter rdgn = 1e6
alter vclk dc = 0
alter vcmstart dc = 0
op
let op_cm = (v(outp) + v(outn)) / 2
let op_cm_delta_mv = abs(op_cm - $tran_cm) * 1e3
echo "op_cm_v = $&op_cm"
echo "tran_cm_v = $tran_cm"
echo "op_cm_delta_mv = $&op_cm_delta_mv"
.endc
