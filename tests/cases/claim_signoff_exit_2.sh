# Deliberate test fault: signoff saves every run of claim_signoff_holds.sh and prints its closing line, then exits
# with status 2. The status is the only sign that the run failed.
claim_signoff_fault=exit_2
. "$(dirname "$0")/claim_signoff_holds.sh"
