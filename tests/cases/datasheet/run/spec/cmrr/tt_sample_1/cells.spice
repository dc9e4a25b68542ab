* The cells of bench cmrr
* ina_open, extracted by Magic
