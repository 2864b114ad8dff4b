echo "Warning: redefinition of .subckt sky130_fd_pr__res_xhigh_po, ignored" >&2
echo "Error: a measure failed, so no figure is printed"
echo "ugf_mhz = 4.7400000000e+00"
exit 0
