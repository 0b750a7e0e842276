noise testbench: output noise from 1 MHz to 1 GHz over the midband transimpedance
.include ../cells/estia.spice
.include frame.spice
.param iavg=50u t_release=1 t_disable=1 t_enable=2
ipd pd 0 dc {iavg} ac 1
.options sparse

.control
ac lin 1 20meg 20meg
let zt_mid = mag(v(outp) - v(outn))
echo "zt_mid_ohm = $&zt_mid"

noise v(outp,outn) ipd dec 20 1meg 1g 1
setplot noise1
let in_density = onoise_spectrum/ac1.zt_mid
set wr_singlescale
set wr_vecnames
wrdata noise.txt in_density

setplot noise2
print all > noise_parts.txt
.endc
.end
