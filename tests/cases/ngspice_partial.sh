echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
echo "i_supply = 4.6e-06"
echo "vprobe = 7.35e-02"
exit 0
