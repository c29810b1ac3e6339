# start-up from enable at typical, code 7 (doc/records/startup_ln_tt.txt, startup_lp_tt.txt)
set terminal pngcairo size 640,420 font ",9"
set output "doc/startup.png"
set xlabel "time (ns), enable at 20 ns"
set ylabel "output, peak to peak (mV)"
set grid
set key bottom right
set title "Start-up from enable at typical, code 7 (transistors)"
plot "doc/records/startup_ln_tt.txt" index 0 using 1:2 with lines lc 1 title "low-noise, Vtune 0.15 V", \
     "doc/records/startup_ln_tt.txt" index 1 using 1:2 with lines dt 2 lc 1 title "low-noise, Vtune 1.05 V", \
     "doc/records/startup_lp_tt.txt" index 0 using 1:2 with lines lc 2 title "low-power, Vtune 0.15 V", \
     "doc/records/startup_lp_tt.txt" index 1 using 1:2 with lines dt 2 lc 2 title "low-power, Vtune 1.05 V"
