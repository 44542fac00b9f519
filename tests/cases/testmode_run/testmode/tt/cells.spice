* made-up cells of bench testmode, for the tests
* integ1, extracted by the project
* integ1
.subckt integ1 s1 s2 sc a o1 inn out
.ends integ1
* bias
.subckt bias vdd vss
.ends bias
