echo "Warning: redefinition of .subckt sky130_fd_pr__res_xhigh_po, ignored" >&2
echo "dc_gain_db = 6.2510000000e+01"
echo "ugf_mhz = 4.7400000000e+00"
exit 0
