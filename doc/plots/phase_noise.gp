# phase-noise estimate against offset at typical (doc/records/pn_ln_tt.txt, pn_lp_tt.txt)
set terminal pngcairo size 640,420 font ",9"
set output "doc/phase_noise.png"
set logscale x
set format x "10^{%L}"
set xlabel "offset (Hz)"
set ylabel "L (dBc/Hz)"
set grid
set key bottom left
set title "Phase noise at typical, worst Vtune (estimate, transistors)"
plot "doc/records/pn_ln_tt.txt" using 1:5 with lines lw 2 lc 1 title "low-noise, total", \
     "doc/records/pn_ln_tt.txt" using 1:2 with lines dt 2 lc 1 title "low-noise, tank", \
     "doc/records/pn_ln_tt.txt" using 1:3 with lines dt 3 lc 1 title "low-noise, core current", \
     "doc/records/pn_ln_tt.txt" using 1:4 with lines dt 4 lc 1 title "low-noise, varactor gates", \
     "doc/records/pn_lp_tt.txt" using 1:5 with lines lw 2 lc 2 title "low-power, total", \
     "<printf '1e6 -110\n'" using 1:2 with points pt 7 lc 1 title "limit, low-noise", \
     "<printf '1e6 -104\n'" using 1:2 with points pt 7 lc 2 title "limit, low-power"
