* standby: supply current and output levels with en held low, band 4, vfine 0.9 V
.include spice/vco.spice
.include benches/fixture.spice

.csparam supply={vdd}
* CONTROLS
Ven ens 0 0
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 {vdd}
Rb2 b2s band2 1k
Vf vfs 0 0.9
Rf vfs vfine 1k


.control
* The fixture's reference mirror sits on vdd and draws its 20 uA diode current whatever en does,
* so both of its devices' currents are taken off i(vdd). The diode's own reading must be the
* fixture's 20 uA, or the subtraction is not trusted.
save i(vdd) v(outp) v(outn) @m.xsrc_d.msky130_fd_pr__pfet_01v8[id] @m.xsrc.msky130_fd_pr__pfet_01v8[id]
tran 1n 200n
let ifeed = @m.xsrc_d.msky130_fd_pr__pfet_01v8[id] + @m.xsrc.msky130_fd_pr__pfet_01v8[id]
let idiode = @m.xsrc_d.msky130_fd_pr__pfet_01v8[id]

* IDLE READINGS
let itotal = 1
let ireference = -1
let idiode_mean = -1
let outp_level = -1
let outn_level = -1
meas tran itotal avg i(vdd) from=100n to=200n > /dev/null
meas tran ireference avg ifeed from=100n to=200n > /dev/null
meas tran idiode_mean avg idiode from=100n to=200n > /dev/null
meas tran outp_level max v(outp) from=100n to=200n > /dev/null
meas tran outn_level max v(outn) from=100n to=200n > /dev/null
if itotal > 0 or ireference < 0 or outp_level < -0.1 or outn_level < -0.1
  echo "error: standby readings not measured"
  quit 1
end
if abs(idiode_mean - 20u) > 0.2u
  echo "error: reference diode reads $&idiode_mean A, not 20 uA"
  quit 1
end

let idd_en_low_ua = (-itotal - ireference)*1e6
let idd_total_ua = -itotal*1e6
let reference_ua = ireference*1e6
let outp_en_low_mv = outp_level*1e3
let outn_en_low_mv = outn_level*1e3
echo "idd_en_low_ua = $&idd_en_low_ua"
echo "idd_total_en_low_ua = $&idd_total_ua"
echo "reference_en_low_ua = $&reference_ua"
echo "outp_en_low_mv = $&outp_en_low_mv"
echo "outn_en_low_mv = $&outn_en_low_mv"
.endc
.end
