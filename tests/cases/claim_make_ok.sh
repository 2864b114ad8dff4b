# Stand-in make for tests/test_claim_flow.py: it builds nothing and succeeds, since spuds.claim copies the project
# itself and the stand-in signoff reads only the copied sizes.
# CLAIM_FLOW_CALLS, if set, names a file that gets one line for each call.
if [ -n "$CLAIM_FLOW_CALLS" ]; then
    echo "make $(pwd) $*" >>"$CLAIM_FLOW_CALLS"
fi
echo "stand-in make: nothing to build for $*"
exit 0
