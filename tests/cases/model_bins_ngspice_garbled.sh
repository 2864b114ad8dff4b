echo "i_m0 = twelve"
echo "c_p0 = 1.2e-14"
exit 0
