#include "span.hpp"
