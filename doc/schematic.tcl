# run by xschem --script after the schematic is loaded, with svg_out and svg_scale
# (pixels per xschem unit) set by --tcl. the drawing's own box is printed, because
# --plotfile prints the 1000 by 700 window, in which a long cell is a strip a few
# pixels high.
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set margin 40
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
xschem line_width 1
xschem print svg $svg_out [expr {int(round($svg_scale * ($x2 - $x1)))}] \
    [expr {int(round($svg_scale * ($y2 - $y1)))}] $x1 $y1 $x2 $y2
