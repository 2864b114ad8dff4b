# Deliberate test fault: signoff saves every run of claim_signoff_holds.sh and then ends without its closing line.
claim_signoff_fault=no_closing
. "$(dirname "$0")/claim_signoff_holds.sh"
