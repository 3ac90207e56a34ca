# limits without a [[corner]] table
kind = "cells"
kit  = "sky130"
