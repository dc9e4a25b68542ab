* The cells of bench ac
* ina_open, extracted by Magic
