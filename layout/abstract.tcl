gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell

# PIN USE AND DIRECTION
foreach {name use} {vdda power vddl power vss ground} {
  port $name use $use
  port $name class inout
}
foreach name {on_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l} {
  port $name use signal
  port $name class input
}
foreach name {vg vor voc} {
  port $name use analog
  port $name class input
}
foreach name {e1 e2 ecom} {
  port $name use analog
  port $name class inout
}
port vd use analog
port vd class output

lef write $::env(LEF) -hide
quit -noprompt
