# Global and detailed placement

global_placement -density 0.85
detailed_placement
check_placement -verbose
