# deliberately broken template: an unclosed brace
set template(row_height) 3.78
set template(site_name {KnevraSite
