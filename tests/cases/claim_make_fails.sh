# Deliberate test fault: make stops with exit status 2, as it does when a recipe fails.
if [ -n "$CLAIM_FLOW_CALLS" ]; then
    echo "make $(pwd) $*" >>"$CLAIM_FLOW_CALLS"
fi
echo "stand-in make: deliberate test fault, stopping with exit status 2" >&2
exit 2
