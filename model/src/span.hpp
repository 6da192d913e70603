#pragma once

namespace pll {}
