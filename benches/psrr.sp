psrr testbench: supply ripple referred to the input, whole circuit in reset, so the loop tracks
.include ../cells/estia.spice
.include frame.spice
.param iavg=50u t_release=1 t_disable=1 t_enable=2
ipd pd 0 dc {iavg} ac 0

.control
op

* 10 mV on the supply; the bias current is drawn from the same node
alter @vsupply[acmag] = 0.01
ac dec 20 1meg 1g
let supply_out = v(outp) - v(outn)
let supply_tia = v(xdut.tia)
let supply_vref = v(xdut.vref)

* transimpedance of the photodiode over the same sweep
alter @vsupply[acmag] = 0
alter @ipd[acmag] = 1
ac dec 20 1meg 1g
let zt = mag(v(outp) - v(outn))
let zt_tia = mag(v(xdut.tia))
let ripple_ua = 1e6*mag(ac1.supply_out)/zt
let tia_ua = 1e6*mag(ac1.supply_tia)/zt_tia
let vref_ua = 1e6*mag(ac1.supply_vref)/zt_tia
let converter_input_ua = 1e6*mag(ac1.supply_tia - ac1.supply_vref)/zt_tia

* worst point of the sweep, with the shares of tia and vref there
let supply_rejection_ua = vecmax(ripple_ua)
let worst = 0
let index = 0
let points = length(ripple_ua)
while index < points
  if ripple_ua[index] >= supply_rejection_ua
    let worst = index
  end
  let index = index + 1
end
let worst_mhz = real(frequency[worst])/1e6
let worst_tia_ua = tia_ua[worst]
let worst_vref_ua = vref_ua[worst]
let worst_input_ua = converter_input_ua[worst]
meas ac zt_20mhz_ohm find zt at=20meg
meas ac supply_1mhz_ua find ripple_ua at=1meg
meas ac supply_10mhz_ua find ripple_ua at=10meg
meas ac supply_100mhz_ua find ripple_ua at=100meg
echo "supply_rejection_ua = $&supply_rejection_ua"
echo "supply_worst_mhz = $&worst_mhz"
echo "supply_tia_ua = $&worst_tia_ua"
echo "supply_vref_ua = $&worst_vref_ua"
echo "supply_converter_input_ua = $&worst_input_ua"
.endc
.end
