* fine slice switch resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.71

* one input or reference gate of the fine slice, bodies on the rails
vdd vdd 0 {vdd}
vlevel side 0 0.95
vprobe plate side 1m
xn plate vdd side 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp plate 0 side vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
echo "ron of the fine input and reference gates at ss, -40 C, 1.71 V"
foreach level 0.5 0.95 1.3
  alter vlevel dc = $level
  op
  let ron = 1m / -i(vprobe)
  echo "level $level V  ron_ohm = $&ron"
  destroy
end
.endc
.end
