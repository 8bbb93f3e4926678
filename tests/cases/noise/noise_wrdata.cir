* 50 ohm source into a matched 50 ohm load and an ideal buffer, written as the noise bench writes it
Vs src 0 dc 0 ac 1
Rs src a 50
Rload a 0 50
E1 rfout 0 a 0 10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) Vs lin 2 0.915e9 2.44e9
setplot noise1
let onoise_psd = onoise_spectrum^2
wrdata noise_out.txt onoise_psd
ac lin 3 0.915e9 2.44e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain.txt transfer
noise v(rfout) Vs lin 1 0.868e9 0.868e9
let onoise_psd = onoise_spectrum^2
wrdata noise_out_868.txt onoise_psd
ac lin 1 0.868e9 0.868e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain_868.txt transfer
noise v(rfout) Vs lin 1 1.57542e9 1.57542e9
let onoise_psd = onoise_spectrum^2
wrdata noise_out_1575.txt onoise_psd
ac lin 1 1.57542e9 1.57542e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain_1575.txt transfer
noise v(rfout) Vs lin 1 2.38e9 2.38e9
let onoise_psd = onoise_spectrum^2
wrdata noise_out_2380.txt onoise_psd
ac lin 1 2.38e9 2.38e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain_2380.txt transfer
.endc
.end
