# Stand-in ngspice for tests/test_claim_flow.py, run as `ngspice -b DECK`. A deck of claim_signoff_holds.sh that
# includes the resistor card prints the kit's redefinition warning and the figures carried in the deck's comments,
# ugf 3 % below the kit's. A bench deck of spuds.benchrun prints fixed figures that hold every limit.
# CLAIM_FLOW_CALLS, if set, names a file that gets one line for each call.

deck=$2
if [ -n "$CLAIM_FLOW_CALLS" ]; then
    echo "ngspice $(pwd) $*" >>"$CLAIM_FLOW_CALLS"
fi
if [ ! -f "$deck" ]; then
    echo "Error: could not find the deck $deck"
    exit 1
fi

card=0
if grep -q 'res_xhigh_po_card\.spice' "$deck"; then
    card=1
    echo "Warning: redefinition of .subckt sky130_fd_pr__res_xhigh_po, ignored" >&2
fi

if grep -q '^\* figure ' "$deck"; then
    awk -v card="$card" -v factor="${claim_ngspice_ugf_factor:-0.97}" '/^\* figure / {
        value = $5
        if (card && $3 == "ugf_mhz") value *= factor
        printf "%s = %.10e\n", $3, value
    }' "$deck"
else
    echo "dc_gain_db = 7.0e+01"
    echo "ugf_mhz = 5.0e+00"
    echo "phase_margin_deg = 7.0e+01"
    echo "settling_error_pct = 1.0e-02"
    echo "supply_current_ua = 7.0e+00"
fi
exit 0
