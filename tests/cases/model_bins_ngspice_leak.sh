echo "i_m0 = 1.800000e-12"
echo "c_p0 = 1.2e-14"
exit 0
