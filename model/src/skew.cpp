#include "skew.hpp"
