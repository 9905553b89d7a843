* pushing: bands 0, 4 and 7 at vfine 0.9 V, supply stepped 50 mV inward from the corner's
.include spice/vco.spice
.include benches/fixture.spice

.csparam supply={vdd}
* CONTROLS
* pins follow the supply, as the pads that drive them would
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 0
Rb2 b2s band2 1k
Vf vfs 0 0.9
Rf vfs vfine 1k

* KICK
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)


.control
set wr_singlescale
set wr_vecnames
* Each run solves a new operating point at another rail and code. Gmin stepping goes ahead of
* source stepping, since source stepping alone failed at ss_cold, band 4 and 1.67 V, and the
* transient fallback behind it then overflowed the varactor model.
optran 0 1 1 100n 10u 0
setplot const
compose low values 0 0 1
compose high values 0 1 1

* SUPPLY STEPS
* 50 mV inward from the corner's supply, so both stay within 1.62 to 1.98 V
compose steps values -0.025 0.025
if supply > 1.97
  compose steps values -0.05 0
end
if supply < 1.63
  compose steps values 0 0.05
end
let rail_low = supply + steps[0]
let rail_high = supply + steps[1]
wrdata pushing_rails.txt rail_low rail_high

foreach run 0 1 2
  foreach side 0 1
    setplot const
    let rail = supply + steps[$side]
    let b0 = rail*low[$run]
    let b1 = rail*low[$run]
    let b2 = rail*high[$run]
    alter vdd dc = $&rail
    alter vdiv dc = $&rail
    alter ven dc = $&rail
    alter vb0 dc = $&b0
    alter vb1 dc = $&b1
    alter vb2 dc = $&b2
    save v(xdut.tp) v(xdut.tn)
    tran 60p 100n
    wrdata pushing_{$run}_{$side}.txt v(xdut.tp) v(xdut.tn)
    destroy all
  end
end
.endc
.end
