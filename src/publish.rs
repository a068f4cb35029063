use std::path::{Path, PathBuf};

use crate::fail;
use crate::figures::{model_files, model_folder};
use crate::files;
use crate::model::Result;
use crate::pool;

/// where characterise writes a pair's model files before its fixture check has passed
pub fn stage_folder(root: &Path, corner: &str, buffer: &str) -> PathBuf {
    pool::run_folder(root, &[corner, buffer, "model"])
}

/// the staged files of a pair, in the order they are renamed into place, the .ibs last
fn staged(root: &Path, corner: &str, buffer: &str) -> Vec<(PathBuf, PathBuf)> {
    let stage = stage_folder(root, corner, buffer);
    let mut pairs: Vec<(PathBuf, PathBuf)> = model_files(root, corner, buffer)
        .into_iter()
        .map(|placed| (stage.join(placed.file_name().unwrap_or_default()), placed))
        .collect();
    pairs.sort_by_key(|(_, placed)| placed.extension().is_some_and(|extension| extension == "ibs"));
    pairs
}

fn journal(root: &Path, corner: &str, buffer: &str) -> PathBuf {
    model_folder(root, corner).join(format!("{buffer}.commit"))
}

/// Renames a pair's staged model files into build/models. The journal written first lets the
/// next characterise finish the renames of a run that stops among them.
pub fn commit(root: &Path, corner: &str, buffer: &str) -> Result<PathBuf> {
    let files = staged(root, corner, buffer);
    for (stage, _) in &files {
        if !stage.is_file() {
            fail!("{}: the staged model file is missing", stage.display());
        }
    }
    files::create_dir_all(&model_folder(root, corner))?;
    let journal = journal(root, corner, buffer);
    files::write_whole(&journal, "")?;
    for (stage, placed) in &files {
        files::rename(stage, placed)?;
    }
    files::remove_file(&journal)?;
    Ok(files[files.len() - 1].1.clone())
}

/// finishes the renames of every pair whose commit was cut short
pub fn finish_interrupted(root: &Path) -> Result<()> {
    let models = root.join("build").join("models");
    if !models.is_dir() {
        return Ok(());
    }
    for folder in files::list(&models)? {
        if !folder.is_dir() {
            continue;
        }
        let corner = folder.file_name().unwrap_or_default().to_string_lossy().into_owned();
        for path in files::list(&folder)? {
            let Some(buffer) = path.file_name().and_then(|name| name.to_str()).and_then(|name| name.strip_suffix(".commit")) else {
                continue;
            };
            eprintln!("padtab: {}: a run stopped while renaming this model into place; its renames are finished", path.display());
            for (stage, placed) in staged(root, &corner, buffer) {
                if stage.exists() {
                    files::rename(&stage, &placed)?;
                }
            }
            files::remove_file(&path)?;
        }
    }
    Ok(())
}

/// a reader's check that no run stopped while renaming the pair's model into place
pub fn check_whole(root: &Path, corner: &str, buffer: &str) -> Result<()> {
    let journal = journal(root, corner, buffer);
    if journal.exists() {
        fail!(
            "{}: a characterise run stopped while renaming this model into place, so its files may be of two runs; \
             the next characterise finishes the renames",
            journal.display()
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root(name: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("padtab-publish-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        root
    }

    fn stage_all(root: &Path, text: &str) {
        let stage = stage_folder(root, "tt_025C", "buf_svt");
        std::fs::create_dir_all(&stage).unwrap();
        for (staged, _) in staged(root, "tt_025C", "buf_svt") {
            std::fs::write(staged, text).unwrap();
        }
    }

    fn placed(root: &Path) -> Vec<String> {
        model_files(root, "tt_025C", "buf_svt").iter().map(|path| std::fs::read_to_string(path).unwrap_or_default()).collect()
    }

    #[test]
    fn staged_files_replace_the_placed_ones_with_the_ibs_last() {
        let root = root("commit");
        let order = staged(&root, "tt_025C", "buf_svt");
        assert_eq!(order.len(), 4);
        assert!(order[3].1.ends_with("buf_svt.ibs"), "{order:?}");
        stage_all(&root, "old");
        assert!(commit(&root, "tt_025C", "buf_svt").unwrap().ends_with("tt_025C/buf_svt.ibs"));
        stage_all(&root, "new");
        commit(&root, "tt_025C", "buf_svt").unwrap();
        assert_eq!(placed(&root), ["new"; 4]);
        assert!(!journal(&root, "tt_025C", "buf_svt").exists());
        check_whole(&root, "tt_025C", "buf_svt").unwrap();

        // a staged file missing: nothing is moved
        stage_all(&root, "third");
        std::fs::remove_file(&staged(&root, "tt_025C", "buf_svt")[1].0).unwrap();
        assert!(commit(&root, "tt_025C", "buf_svt").unwrap_err().0.contains("staged model file is missing"));
        assert_eq!(placed(&root), ["new"; 4]);
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn renames_cut_short_are_finished_and_refused_by_readers_until_then() {
        let root = root("interrupted");
        stage_all(&root, "old");
        commit(&root, "tt_025C", "buf_svt").unwrap();

        // a run stopped after two of its four renames
        stage_all(&root, "new");
        let files = staged(&root, "tt_025C", "buf_svt");
        std::fs::write(journal(&root, "tt_025C", "buf_svt"), "").unwrap();
        for (stage, placed) in &files[..2] {
            std::fs::rename(stage, placed).unwrap();
        }
        assert_eq!(placed(&root), ["old", "new", "new", "old"]);
        let err = check_whole(&root, "tt_025C", "buf_svt").unwrap_err().0;
        assert!(err.contains("buf_svt.commit") && err.contains("stopped while renaming"), "{err}");
        check_whole(&root, "tt_025C", "buf_lvt").unwrap();

        finish_interrupted(&root).unwrap();
        assert_eq!(placed(&root), ["new"; 4]);
        check_whole(&root, "tt_025C", "buf_svt").unwrap();
        finish_interrupted(&root).unwrap();
        std::fs::remove_dir_all(&root).unwrap();
    }
}
