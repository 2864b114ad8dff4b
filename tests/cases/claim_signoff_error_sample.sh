# Deliberate test fault: sample 2 of the ac bench at ss_cold, dcm -0.05 V, logs an ngspice error line. The other runs
# are those of claim_signoff_holds.sh.
claim_signoff_fault=error_sample
. "$(dirname "$0")/claim_signoff_holds.sh"
