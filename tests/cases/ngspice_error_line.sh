echo "Error: no such vector xinp_id"
echo "i_supply = 4.6e-06"
exit 0
