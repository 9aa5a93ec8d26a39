from .figures import compare, differential, hand, hand_figures, measured, paper_errors, simulate
from .half import STATIC, HandError, check_sizes, operating_point

__all__ = ["STATIC", "HandError", "check_sizes", "compare", "differential", "hand", "hand_figures",
           "measured", "operating_point", "paper_errors", "simulate"]
