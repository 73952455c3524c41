* wrdata sample for the waveform reader tests
vdd vdd 0 1.2
rload vdd 0 2k
vclk clk 0 pulse(0 1.2 100p 50p 50p 550p 2n)
rclk clk 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 4.5n
wrdata wrdata_pulse.txt v(clk) i(vdd)
.endc
.end
