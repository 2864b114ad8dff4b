echo "Error: too few nodes: rbias pb"
echo "ERROR: fatal error in ngspice, exit(1)"
exit 1
