echo "i_m0 = 0.000000e+00"
echo "c_p0 = 1.2e-14"
exit 0
