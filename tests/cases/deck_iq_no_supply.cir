* no iq_ua: the supply source is named vsupply, so i(vsrc) does not exist

vsupply vsrc 0 3.3
rsrc vsrc vin 0.1
iload vin 0 30u
