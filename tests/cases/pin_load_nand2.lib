cell ("test_nand2") {
    pin ("A") { direction : "input"; rise_capacitance : 0.0016; fall_capacitance : 0.0014; }
    pin ("B") { direction : "input"; rise_capacitance : 0.0016; fall_capacitance : 0.0014; }
    pin ("Y") { direction : "output"; function : "!(A&B)"; }
}
