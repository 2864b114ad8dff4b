* The cells of bench ac
