# ==========================================================================
# schematic_svg.tcl        xschem: whole schematic to one SVG
# ==========================================================================

# Run by xschem --script, with svg_out set by --tcl
xschem zoom_full
xschem print svg $svg_out
xschem exit closewindow force
