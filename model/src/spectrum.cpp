#include "spectrum.hpp"
