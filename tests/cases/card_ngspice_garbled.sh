echo "Warning: redefinition of .subckt sky130_fd_pr__res_xhigh_po, ignored" >&2
echo "dc_gain_db = sixty"
exit 0
