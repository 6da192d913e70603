// The loop model: parameters, linear view, event-driven simulator with the logic, spurs and supply ripple
#pragma once
#include "linear.hpp"
#include "noise.hpp"
#include "parameters.hpp"
#include "simulator.hpp"
#include "spurs.hpp"
#include "supply.hpp"
