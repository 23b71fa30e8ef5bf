* noise figure of a resistive pad at 105 C
.include noise_pad.inc
.temp 105
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
noise v(out) vin lin 5 3e9 5e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
