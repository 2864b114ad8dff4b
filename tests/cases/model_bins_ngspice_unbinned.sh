echo "  m.xm0.msky130_fd_pr__nfet_01v8 m0 m0 0 0 nshort_model l= 1.0e+00" >&2
echo "could not find a valid modelname" >&2
echo "i_m0 = 1.2e-05"
echo "c_p0 = 1.2e-14"
exit 0
