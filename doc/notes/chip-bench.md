# Chip bench: sequence and figures

## What it runs
The chip testbench (tb/chip.sp) runs sk_macro with sk_ctrl from reset. The calibration
runs first. Then 16 words are written at full supply, the last of them the complement of
the canary word in the canary columns. The macro sleeps, holds for 5 us at the calibrated
rail, wakes, and all 16 words are read back. Then it sleeps again, and the bench clock
stops so that the array's rail current can settle. The run ends 8 us after the clock
stops.

The digital side is tb/sk_chip_host.sv, built by `make rtl` into build/rtl/sk_chip_host
and co-simulated through d_cosim with Icarus. It holds sk_ctrl and the user of its port,
which drives the sequence above. It judges nothing. It logs what happened as one CHIPLOG
line an event with the simulated time in ns, and tb/chip_post.tcl makes the figures from
those lines in the run's log and from chip_wave.txt, which the deck writes with wrdata.

| CHIPLOG event | when |
|---|---|
| step | each calibration step's canary read, with the code and the word |
| dwell_end | CAP_EN falls at the end of a calibration dwell |
| cal_done | the calibration has finished, with cal_code, trip_code, cal_under and cal_over |
| write | each word written |
| sleep | the first sleep is requested |
| hold_start | the hold at the calibrated rail starts |
| wake | the hold ends and the wake is requested |
| read_clk | the macro clock rises for a read |
| read | a word read back, with the expected word |
| sleep2 | the final sleep is requested |
| clock_stop | the final sleep holds and the bench clock stops |

## Figures
Each group of figures is made on its own. A figure that cannot be made is not printed, and
a line "chip_post: no FIGURE: why" says so, so that its row then fails as not measured. A
missing or garbled log or waveform file gives no figure at all and a non-zero exit. The
measurement code never prints a figure it could not make as a number.

| figure | definition |
|---|---|
| canary_word_cN | the canary word read at the step of code N |
| rail_err_cN_mv | the rail 2 ns before CAP_EN falls at the end of the dwell of code N, less V(N) |
| rail_err_max_mv | the largest of the rail_err_cN_mv in magnitude |
| cal_code, trip_code, cal_under, cal_over | as logged at cal_done |
| hold_rail_err_mv | the largest deviation of the rail from V(cal_code) over the 5 us hold |
| hold_wbl0_mv, hold_wblb0_mv, hold_rbl0_mv | column 0's bitlines at the middle of the hold |
| readback_errors | bits read back wrong, counted as below |
| wake_ns | from the wake to the first correct read, with every Q at the pins within 10 % of VDD of its level |
| sleep_rail_mv | the rail at the end of the run |
| iret_na | the rail current averaged over the last 1 us of the run |

For readback_errors a word that is never read counts all its 16 bits. The whole pattern
(256 bits) counts when cal_over is set, when the rail is more than 15 mV off V(cal_code)
during the hold, or when it is more than 15 mV off V(c) at any dwell end, because the row
needs a full calibration and a hold at the calibrated rail. A calibration that never
finished is an error, and no figure is made.

iret_na is made only when the clock has been stopped for at least 5 us, when the means
over the last two microseconds agree within 5 %, and when the final-sleep rail is within
15 mV of V(cal_code). A rail off its code means that the current is not a retention
current at the calibrated rail.
