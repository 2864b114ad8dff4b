echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo "c_p0 = 1.2e-14"
exit 0
