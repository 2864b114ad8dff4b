# Stand-in ngspice for tests/test_refine.py: every row holds, and the supply current is the tail's fingers.
netlist=$(sed -n 's/^\.include "\(.*ota1\.spice\)"$/\1/p' deck.sp | head -n 1)
tail=$(sed -n 's/^xtail.* nf=\([0-9]*\).*$/\1/p' "$netlist" | head -n 1)
echo "dc_gain_db = 7.0e+01"
echo "ugf_mhz = 5.0e+00"
echo "phase_margin_deg = 7.0e+01"
echo "settling_error_pct = 1.0e-02"
echo "supply_current_ua = ${tail:-99}.0e-01"
exit 0
