* 6.02 dB pi pad between 50 ohm terminations
vin in 0 dc 0 ac 1
rsource in a 50
rshunt1 a 0 150
rseries a out 37.5
rshunt2 out 0 150
rload out 0 50 noisy=0
