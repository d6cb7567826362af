library ("ctrl_test") {
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
