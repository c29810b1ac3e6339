# tuning curves of the model fitted at typical (doc/records/tuning_tt.txt)
set terminal pngcairo size 640,420 font ",9"
set output "doc/tuning.png"
set xlabel "Vtune (V)"
set ylabel "carrier (MHz)"
set key outside right top title "code"
set grid
set object 1 rect from 0.15,2400 to 1.05,2483.5 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set title "Tuning curves at typical, low-noise (solid) and low-power (dashed), model"
plot for [code=0:7] "doc/records/tuning_tt.txt" index code using 3:4 with lines lw 1.5 lc code+1 title sprintf("%d", code), \
     for [code=0:7] "doc/records/tuning_tt.txt" index code+8 using 3:4 with lines dt 2 lc code+1 notitle
