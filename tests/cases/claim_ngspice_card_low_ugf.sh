# Deliberate test fault: in the card view ugf reads 15 % below the kit's. With the figures of claim_signoff_holds.sh
# the 3-sigma point at ss_cold then falls under 4 MHz while its nominal run holds.
claim_ngspice_ugf_factor=0.85
. "$(dirname "$0")/claim_ngspice_card.sh"
